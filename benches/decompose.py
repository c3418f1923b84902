#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decompose.py  Slope spread of VREF split by device group
# ----------------------------------------------------------------------------
"""Runs the slope bench over the same mismatch samples once with every draw,
and once for each device group with that group's draw removed, then prints
each group's share of the spread of VREF's slope.

A group's draw is removed with mult = 1e6 on its kit devices, in copies of
the netlists under the output folder. On the kit's resistor, pnp and MOS
subcircuits mult enters the mismatch terms alone, so the values stay. Each
sample keeps its seed, and the other groups keep their draws, so the
difference between the two runs of a sample is the group's own part."""

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["bg_opamp", "bg_trim", "bg_core", "bg_startup", "ref_buffer", "ref_decap", "tap_divider"]
QUIET = "mult=1e6"
# Kit devices whose mult enters the mismatch terms alone; a capacitor's
# would scale its value, and its draw does not act at DC
DRAWN = re.compile(r"sky130_fd_pr__(res_high_po\w*|pnp_05v5\w*|[np]fet_01v8\w*)$")

# Group name: (cell, instance pattern) pairs; a pattern matches whole names
GROUPS = {
    "R1":                 [("bg_core", r"XR1[AB]?_.*")],
    "R4A and R4B":        [("bg_core", r"XR4[AB]_.*")],
    "Rout":               [("bg_core", r"XROUT_.*")],
    "trim":               [("bg_trim", r".*")],
    "Q1":                 [("bg_core", r"XQ1(_.*)?")],
    "Q3":                 [("bg_core", r"XQ3_.*")],
    "M7":                 [("bg_core", r"XM7[ABC]|XRF7_.*|XRS7[ABC]_.*")],
    "R5 and curvature trim": [("bg_core", r"XR5[AB]_.*|XRC.*|XSC.*|XIC.*")],
    "Q2":                 [("bg_core", r"XQ2_.*")],
    "M1 and M2":          [("bg_core", r"XM[12]")],
    "RS1 and RS2":        [("bg_core", r"XRS[12]_.*")],
    "M3A and M3B":        [("bg_core", r"XM3[AB]")],
    "RS3A and RS3B":      [("bg_core", r"XRS3[AB]_.*")],
    "cascodes and bias":  [("bg_core", r"XM(1C|2C|3AC|3BC|CB)"), ("bg_core", r"XR(T|PB)_.*")],
    "op-amp":             [("bg_opamp", r".*"), ("bg_core", r"XM4|XRS4_.*")],
    "regulation amp":     [("bg_core", r"XMR.*|XRZ_.*")],
    "start-up":           [("bg_startup", r".*")],
    "buffer pair":        [("ref_buffer", r"XM[12]")],
    "buffer sources":     [("ref_buffer", r"XM3|XM4|XM4L")],
    "buffer rest":        [("ref_buffer", r"(?!XM[1234]$|XM4L$).*"), ("bg_core", r"XM5|XRS5_.*")],
}


class DecomposeError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Instance lines with their continuations joined, and every other line as it is."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    names = set()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            names.add(words[1])
    return names


def model_of(words):
    """Subcircuit name of an X line: the last word that is not a parameter."""
    plain = [word for word in words[1:] if "=" not in word]
    return plain[-1] if plain else None


def quiet_line(line):
    body, _, comment = line.partition("$")
    body = re.sub(r"\s+mult\s*=\s*\S+", "", body.rstrip())
    return f"{body} {QUIET}" + (f"   ${comment}" if comment else "")


def quiet_instance(line, words, own):
    """An X line made quiet, and the own subcircuit that it now needs a quiet
    copy of, if any."""
    model = model_of(words)
    if model in own:
        return re.sub(rf"\b{re.escape(model)}\b", f"{model}_quiet", line, count=1), model
    return (quiet_line(line) if DRAWN.match(model or "") else line), None


def quiet_cell(text, patterns):
    """The netlist with every kit device that a pattern names made quiet.

    An instance of one of the file's own subcircuits is pointed at a quiet
    copy of that subcircuit, so that its other instances keep their draw."""
    lines = logical_lines(text)
    own = subcircuits(lines)
    matched = 0
    copies = {}
    current = None
    out = []
    for line in lines:
        words = line.partition("$")[0].split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        elif words and words[0].lower() == ".ends":
            current = None
        if not words or not words[0].upper().startswith("X") or current is None or current.endswith("_quiet"):
            out.append(line)
            continue
        if not any(re.fullmatch(pattern, words[0], re.IGNORECASE) for pattern in patterns):
            out.append(line)
            continue
        matched += 1
        quiet, model = quiet_instance(line, words, own)
        out.append(quiet)
        if model:
            copies[model] = None
    if not matched:
        raise DecomposeError(f"no instance matches {', '.join(patterns)}")
    made = set()
    for model in copies:
        out.extend(quiet_copy(lines, model, own, made))
    return "\n".join(out) + "\n"


def quiet_copy(lines, model, own, made):
    """A copy of subcircuit model, named model_quiet, with every device in it
    quiet, and quiet copies of the subcircuits that it holds, each made once."""
    if model in made:
        return []
    made.add(model)
    copy = []
    nested = []
    inside = False
    for line in lines:
        words = line.partition("$")[0].split()
        if words and words[0].lower() == ".subckt" and words[1] == model:
            inside = True
            copy.append(line.replace(model, f"{model}_quiet", 1))
            continue
        if not inside:
            continue
        if words and words[0].lower() == ".ends":
            copy.append(f".ends {model}_quiet")
            for inner in nested:
                copy.extend(quiet_copy(lines, inner, own, made))
            return copy
        if words and words[0].upper().startswith("X"):
            quiet, inner = quiet_instance(line, words, own)
            copy.append(quiet)
            if inner:
                nested.append(inner)
        else:
            copy.append(line)
    raise DecomposeError(f"subcircuit {model} has no end")


def write_variant(folder, group, source="cells"):
    folder.mkdir(parents=True, exist_ok=True)
    patterns = {}
    for cell, pattern in GROUPS.get(group, []):
        patterns.setdefault(cell, []).append(pattern)
    if group == "every group":
        patterns = {}
        for members in GROUPS.values():
            for cell, pattern in members:
                patterns.setdefault(cell, []).append(pattern)
    for cell in CELLS:
        text = (ROOT / source / f"{cell}.spice").read_text()
        if cell in patterns:
            text = quiet_cell(text, patterns[cell])
        (folder / f"{cell}.spice").write_text(text)


# ----------------------------------------------------------------------------
# Runs and figures
# ----------------------------------------------------------------------------

def run_variant(folder, samples, seed, jobs):
    command = ["signoff", "sim", "signoff/restap.toml", "slope", "--corner", "tt", "--schematic",
               "--samples", str(samples), "--seed", str(seed), "-j", str(jobs),
               "-D", f"cells={folder.resolve()}", "--out", str(folder / "run")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    return read_slopes(folder / "run" / "spec" / "slope", samples)


def read_slopes(folder, samples):
    """Slopes of the sample runs in the order of their numbers."""
    runs = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != samples:
        raise DecomposeError(f"{folder}: {len(runs)} sample runs, not {samples}")
    slopes = []
    for run in runs:
        log = run / "post.log"
        try:
            text = log.read_text()
        except OSError:
            raise DecomposeError(f"{log}: missing, so the sample did not finish") from None
        found = re.findall(r"^slope_ppm = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise DecomposeError(f"{log}: no single slope_ppm line")
        slopes.append(float(found[0]))
    return slopes


def sigma(values):
    if len(values) < 2:
        raise DecomposeError("a sigma needs two or more samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def shares(every, quiet):
    """Per group: sigma with it quiet, and sigma of its own part, sample by sample."""
    rows = []
    for group, slopes in quiet.items():
        if len(slopes) != len(every):
            raise DecomposeError(f"{group}: {len(slopes)} samples against {len(every)}")
        own = [full - without for full, without in zip(every, slopes)]
        rows.append((group, sigma(slopes), sigma(own)))
    return sorted(rows, key=lambda row: -row[2])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/decompose")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("--source", default="cells", help="folder of the netlists to split")
    parser.add_argument("--groups", help="comma-separated groups, all of them by default")
    arguments = parser.parse_args(argv)

    out = (ROOT / arguments.out).resolve()
    chosen = arguments.groups.split(",") if arguments.groups else list(GROUPS) + ["every group"]
    try:
        for group in chosen:
            if group not in GROUPS and group != "every group":
                raise DecomposeError(f"unknown group {group!r}")
        if out.exists():
            shutil.rmtree(out)
        write_variant(out / "none", "none", arguments.source)
        every = run_variant(out / "none", arguments.samples, arguments.seed, arguments.jobs)
        quiet = {}
        for group in chosen:
            folder = out / re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")
            write_variant(folder, group, arguments.source)
            quiet[group] = run_variant(folder, arguments.samples, arguments.seed, arguments.jobs)
            print(f"{group}: done", file=sys.stderr)
        rows = shares(every, quiet)
    except DecomposeError as error:
        print(f"decompose.py: error: {error}", file=sys.stderr)
        return 2

    lines = [f"Slope of VREF at mid code, tt, {arguments.samples} samples of seed {arguments.seed}: "
             f"sigma {sigma(every):.2f} ppm/C with every draw",
             f"{'Group':<20} {'Sigma without it':>17} {'Its own part':>13}"]
    lines += [f"{group:<20} {without:>13.2f} ppm/C {own:>7.2f} ppm/C" for group, without, own in rows]
    report = "\n".join(lines) + "\n"
    (out / "table.txt").write_text(report)
    print(report, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
