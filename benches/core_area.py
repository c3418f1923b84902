#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_area.py  Drawn area of a cell against its device area
# ----------------------------------------------------------------------------
"""Prints the device area of a cell's schematic, the area of its layout's
bounding box and their ratio, as 'name = number' for the sign-off run.

Device area counts each kit device once: W L of a MOS gate, W l of a
resistor body, the square of a pnp's outline and W L of a MIM capacitor.
A device that the table below does not know, a missing or unreadable file
or a missing cell ends the program with a message and exit code 2."""

import argparse
import math
import re
import sys

# Outline of the kit's fixed pnp, in um a side
PNP_SIDES = {"pnp_05v5_w3p40l3p40": 6.44}
KIT = "sky130_fd_pr__"


class AreaError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def read_subcircuits(paths):
    """Instance lines of every subcircuit in the files, split into words with
    the instance name first, by lower-case subcircuit name. A subcircuit
    without its .ends is an error."""
    subcircuits = {}
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise AreaError(f"{path}: {error.strerror}") from None
        lines = []
        for line in text.splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line)
        body = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                body = subcircuits.setdefault(name, [])
            elif keyword == ".ends":
                body = None
            elif body is not None and keyword.startswith("x"):
                body.append(words)
        if body is not None:
            raise AreaError(f"{path}: subcircuit {name} has no .ends")
    return subcircuits


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (2.5k, 3meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise AreaError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            values[key.lower()] = spice_number(value)
    return values


def device_area(model, values):
    """Area of one kit device in um^2."""
    name = model[len(KIT):]
    if re.fullmatch(r"[np]fet_\w+", name):
        return _need(values, "w", model) * _need(values, "l", model)
    match = re.fullmatch(r"res_\w+_(\d+)p(\d+)", name)
    if match:
        return float(f"{match.group(1)}.{match.group(2)}") * _need(values, "l", model)
    if name in PNP_SIDES:
        return PNP_SIDES[name] ** 2
    if name.startswith("cap_mim"):
        return _need(values, "w", model) * _need(values, "l", model)
    raise AreaError(f"no area is known for {model}")


def _need(values, key, model):
    if key not in values or values[key] <= 0:
        raise AreaError(f"{model} has no positive {key}")
    return values[key]


def cell_area(subcircuits, cell, depth=0):
    """Summed device area of a subcircuit and everything below it."""
    if depth > 50:
        raise AreaError(f"the hierarchy under {cell} does not end")
    if cell.lower() not in subcircuits:
        raise AreaError(f"no subcircuit {cell}")
    total = 0.0
    for words in subcircuits[cell.lower()]:
        nodes = [word for word in words[1:] if "=" not in word]
        if not nodes:
            raise AreaError(f"an instance in {cell} names no model")
        model = nodes[-1].lower()
        if model in subcircuits:
            total += cell_area(subcircuits, model, depth + 1)
        elif model.startswith(KIT):
            total += device_area(model, parameters(words))
        else:
            raise AreaError(f"{cell} places {model}, which is neither a subcircuit nor a kit device")
    return total


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

def layout_area(path, cell):
    """Area of the named cell's bounding box in a GDS file, in um^2."""
    import klayout.db
    layout = klayout.db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise AreaError(f"{path}: {error}") from None
    if not layout.has_cell(cell):
        raise AreaError(f"{path} holds no cell {cell}")
    box = layout.cell(cell).dbbox()
    if box.empty():
        raise AreaError(f"cell {cell} of {path} is empty")
    return box.width() * box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--cell", required=True)
    arguments = parser.parse_args(argv)
    try:
        devices = cell_area(read_subcircuits(arguments.netlists), arguments.cell)
        if not devices > 0:
            raise AreaError(f"{arguments.cell} holds no device area")
        drawn = layout_area(arguments.gds, arguments.cell)
    except AreaError as error:
        print(f"core_area.py: error: {error}", file=sys.stderr)
        return 2
    print(f"device_area_um2 = {devices:.6g}")
    print(f"layout_area_um2 = {drawn:.6g}")
    print(f"area_ratio = {drawn / devices:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
