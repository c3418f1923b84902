#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# measure.py  Drift, error and settling figures from wrdata files
# ----------------------------------------------------------------------------
"""Reads the tables that the benches write (a first line of names, then one
row of numbers per point, the scale first) and prints figures as
'name = number' for the sign-off run.
The devices command reads instead the table of ngspice's show command and
the netlist of the cell it was run on.
Any table that cannot be read, or a figure that cannot be taken from it,
ends the program with a message and exit code 2."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from core_area import AreaError, read_subcircuits  # noqa: E402


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def read_table(path):
    """Columns of a wrdata file by vector name; the first column is the scale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line holds no vector names (set wr_vecnames)")
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(words)} values for {len(names)} names")
        for name, word in zip(names, words):
            if not _is_number(word):
                raise MeasureError(f"{path}: line {number}: {word!r} is not a number")
            columns[name].append(float(word))
    return columns


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no vector {name!r} in the table (it has {', '.join(table)})")


def _is_number(word):
    try:
        return math.isfinite(float(word))
    except ValueError:
        return False


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def sweep_inside(temperatures, volts, low, high):
    """Values of a rising temperature sweep that covers low to high, inside that range."""
    if len(temperatures) != len(volts) or len(temperatures) < 3:
        raise MeasureError("a temperature sweep needs three or more points")
    if any(b <= a for a, b in zip(temperatures, temperatures[1:])):
        raise MeasureError("temperatures must rise from row to row")
    if temperatures[0] > low + 1e-9 or temperatures[-1] < high - 1e-9:
        raise MeasureError(f"the sweep covers {temperatures[0]:g} to {temperatures[-1]:g} C, not {low:g} to {high:g} C")
    return [volt for temperature, volt in zip(temperatures, volts) if low - 1e-9 <= temperature <= high + 1e-9]


def box_drift_ppm(temperatures, volts, low=-40.0, high=125.0, nominal=27.0):
    """Box-method drift: full spread over the range, per degree, against the value at nominal."""
    inside = sweep_inside(temperatures, volts, low, high)
    reference = interpolate(temperatures, volts, nominal)
    if reference <= 0:
        raise MeasureError(f"the value at {nominal:g} C is {reference:g}, so no relative drift can be taken")
    return (max(inside) - min(inside)) / (reference * (high - low)) * 1e6


def end_slope_ppm(temperatures, volts, low=-40.0, high=125.0, nominal=27.0):
    """Signed slope from one end of the range to the other, against the value at nominal."""
    sweep_inside(temperatures, volts, low, high)
    reference = interpolate(temperatures, volts, nominal)
    if reference <= 0:
        raise MeasureError(f"the value at {nominal:g} C is {reference:g}, so no relative slope can be taken")
    rise = interpolate(temperatures, volts, high) - interpolate(temperatures, volts, low)
    return rise / (reference * (high - low)) * 1e6


def worst_error(temperatures, volts, target, low=-40.0, high=125.0):
    """Largest distance from the target over the range, signed as the point that gives it."""
    return max((volt - target for volt in sweep_inside(temperatures, volts, low, high)), key=abs)


def interpolate(xs, ys, at):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= at <= x1:
            return y0 + (y1 - y0) * (at - x0) / (x1 - x0)
    raise MeasureError(f"{at:g} lies outside the scale ({xs[0]:g} to {xs[-1]:g})")


def settle_time(times, volts, start, band, final=None):
    """Time from start until the signal enters, for good, the band around its final value.

    The final value is the last sample unless given. The signal must have been
    outside the band after start, or there is nothing to settle and the
    figure would hide a bench that measured the wrong edge.
    """
    if len(times) != len(volts) or len(times) < 2:
        raise MeasureError("a settling time needs two or more samples")
    if band <= 0:
        raise MeasureError("the band must be positive")
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    target = volts[-1] if final is None else final
    last_out = None
    for index in range(len(times) - 1, -1, -1):
        if times[index] < start:
            break
        if abs(volts[index] - target) > band:
            last_out = index
            break
    if last_out is None:
        raise MeasureError("the signal never left the band after start, so no settling was seen")
    if last_out == len(times) - 1:
        raise MeasureError("the signal is still outside the band at the end of the run")
    # Interpolate the crossing into the band between the last sample outside and the next one
    t0, t1 = times[last_out], times[last_out + 1]
    e0, e1 = abs(volts[last_out] - target), abs(volts[last_out + 1] - target)
    crossing = t0 if e0 == e1 else t0 + (t1 - t0) * (e0 - band) / (e0 - e1)
    return max(crossing, start) - start


def code_steps_lsb(codes, volts):
    """Smallest and largest step between neighbouring codes, in units of the mean step."""
    if len(codes) != len(volts) or len(codes) < 3:
        raise MeasureError("steps need three or more codes")
    if any(round(b - a) != 1 or abs(b - a - 1) > 1e-9 for a, b in zip(codes, codes[1:])):
        raise MeasureError("codes must rise by one from row to row")
    lsb = (volts[-1] - volts[0]) / (len(volts) - 1)
    if lsb == 0:
        raise MeasureError("the first and last codes give the same value, so there is no mean step")
    steps = [(b - a) / lsb for a, b in zip(volts, volts[1:])]
    return min(steps), max(steps)


def largest_difference(first, second):
    """Largest absolute difference between two columns, row by row."""
    if len(first) != len(second) or not first:
        raise MeasureError("the two columns must be equal in length and not empty")
    return max(abs(a - b) for a, b in zip(first, second))


def tap_errors_mv(vref, taps):
    """Each tap's error against VREF times its fraction, in mV, by divisor."""
    if vref <= 0:
        raise MeasureError(f"VREF is {vref:g} V, so the taps have no reference")
    if not taps:
        raise MeasureError("no tap was given")
    return {divisor: (volts - vref / divisor) * 1e3 for divisor, volts in taps.items()}


# ----------------------------------------------------------------------------
# Device operating points
# ----------------------------------------------------------------------------

def read_show(path):
    """Parameters of each device in the output of ngspice's show command.

    show prints blocks of a 'device' line, a 'model' line and one line per
    parameter, a column per device. It cuts names to 20 characters, so a
    name is kept as printed and matched by its leading path."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    devices = {}
    names = None
    for number, words in enumerate(lines, start=1):
        if words[0] == "device":
            names = words[1:]
            for name in names:
                devices[name] = {}
        elif words[0] == "model" or words[0].endswith(":"):
            continue
        elif names is None:
            raise MeasureError(f"{path}: line {number} comes before any device line")
        else:
            if len(words) != len(names) + 1:
                raise MeasureError(f"{path}: line {number} has {len(words) - 1} values for {len(names)} devices")
            for name, word in zip(names, words[1:]):
                if not _is_number(word):
                    raise MeasureError(f"{path}: line {number}: {word!r} is not a number")
                devices[name][words[0]] = float(word)
    if not devices:
        raise MeasureError(f"{path}: no device line")
    return devices


def read_mos(path, cell):
    """Drain, gate and source nets, in lower case, of each MOS instance placed
    directly in one subcircuit of a netlist, by lower-case instance name."""
    try:
        subcircuits = read_subcircuits([path])
    except AreaError as error:
        raise MeasureError(str(error)) from None
    if cell.lower() not in subcircuits:
        raise MeasureError(f"{path}: no whole subcircuit {cell}")
    return {words[0].lower(): tuple(word.lower() for word in words[1:4])
            for words in subcircuits[cell.lower()] if len(words) >= 6 and "fet" in words[5].lower()}


def select_devices(mos, gate, channel):
    """Instances whose gate is on one net and whose drain or source is on another."""
    gate, channel = gate.lower(), channel.lower()
    chosen = [name for name, (drain, on_gate, source) in mos.items()
              if on_gate == gate and channel in (drain, source)]
    if not chosen:
        raise MeasureError(f"no MOS device has its gate on {gate} and its channel on {channel}")
    return chosen


def device_parameters(show, instance, names):
    """show's parameters of the named devices of one instance."""
    complete = {}
    for printed, parameters in show.items():
        parts = printed.lower().split(".")
        if len(parts) >= 4 and parts[0] == "m" and parts[1] == instance.lower():
            complete[parts[2]] = parameters
    missing = [name for name in names if name not in complete]
    if missing:
        raise MeasureError(f"show printed no whole name for {', '.join(missing)} of {instance}")
    return [complete[name] for name in names]


def headroom_ratio(parameters):
    """Smallest VDS over VDsat among devices, both taken by magnitude."""
    ratios = []
    for device in parameters:
        if "vds" not in device or "vdsat" not in device:
            raise MeasureError("show printed no vds or vdsat for a chosen device")
        if device["vdsat"] <= 0:
            raise MeasureError(f"a chosen device reads a VDsat of {device['vdsat']:g} V")
        ratios.append(abs(device["vds"]) / device["vdsat"])
    return min(ratios)


def total_current(parameters):
    """Sum of the drain currents' magnitudes."""
    if any("id" not in device for device in parameters):
        raise MeasureError("show printed no id for a chosen device")
    return sum(abs(device["id"]) for device in parameters)


def device_figures(show_path, netlist_path, cell, instance, headrooms, currents, scale):
    """Figures by name from 'name=gate:channel' choices of devices."""
    show = read_show(show_path)
    mos = read_mos(netlist_path, cell)
    figures = {}
    for kind, choices in (("headroom", headrooms), ("current", currents)):
        for choice in choices:
            name, _, nets = choice.partition("=")
            gate, _, channel = nets.partition(":")
            if not (name and gate and channel):
                raise MeasureError(f"{choice!r} is not name=gate:channel")
            parameters = device_parameters(show, instance, select_devices(mos, gate, channel))
            figures[name] = headroom_ratio(parameters) if kind == "headroom" else total_current(parameters) * scale
    if not figures:
        raise MeasureError("no figure was asked for")
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    drift = commands.add_parser("drift", help="box-method drift of a temperature sweep")
    drift.add_argument("table")
    drift.add_argument("--vector", default="v(vref)")
    drift.add_argument("--name", default="drift_ppm")

    slope = commands.add_parser("slope", help="signed end-to-end slope of a temperature sweep")
    slope.add_argument("table")
    slope.add_argument("--vector", default="v(vref)")
    slope.add_argument("--name", default="slope_ppm")

    error = commands.add_parser("error", help="largest distance from a target over a temperature sweep")
    error.add_argument("table")
    error.add_argument("--vector", default="v(vref)")
    error.add_argument("--target", type=float, required=True, help="target value, V")
    error.add_argument("--scale", type=float, default=1e3, help="printed unit per volt (1e3 for mV)")
    error.add_argument("--name", default="headline_mv")

    settle = commands.add_parser("settle", help="settling time after an event")
    settle.add_argument("table")
    settle.add_argument("--vector", default="v(vref)")
    settle.add_argument("--start", type=float, required=True, help="time of the event, s")
    settle.add_argument("--band", type=float, help="absolute band, V")
    settle.add_argument("--percent", type=float, help="band as a share of the final value, %%")
    settle.add_argument("--scale", type=float, default=1e9, help="printed unit per second (1e9 for ns)")
    settle.add_argument("--name", default="settle_ns")

    pair = commands.add_parser("drift-pair", help="drift of two sweeps and their difference")
    pair.add_argument("table")
    pair.add_argument("other")
    pair.add_argument("--vector", default="v(vref)")
    pair.add_argument("--names", required=True, help="figure names of the two drifts, comma-separated")
    pair.add_argument("--difference", required=True, help="figure name of their absolute difference")

    steps = commands.add_parser("steps", help="smallest and largest code step")
    steps.add_argument("table")
    steps.add_argument("--vector", default="v(vbg)")

    difference = commands.add_parser("difference", help="largest difference between two columns")
    difference.add_argument("table")
    difference.add_argument("--vector", required=True)
    difference.add_argument("--against", required=True)
    difference.add_argument("--scale", type=float, default=1e3, help="printed unit per volt (1e3 for mV)")
    difference.add_argument("--name", required=True)

    taps = commands.add_parser("taps", help="tap errors of one operating point")
    taps.add_argument("table")
    taps.add_argument("--vector", default="v(vref)")
    taps.add_argument("--divisors", default="2,4,8,16,32")

    devices = commands.add_parser("devices", help="headroom and current of chosen MOS devices at an operating point")
    devices.add_argument("show", help="output of ngspice's show command")
    devices.add_argument("netlist")
    devices.add_argument("--cell", required=True, help="subcircuit that holds the devices")
    devices.add_argument("--instance", required=True, help="instance name of that subcircuit in the deck")
    devices.add_argument("--headroom", action="append", default=[],
                         help="name=gate:channel, smallest VDS over VDsat of those devices")
    devices.add_argument("--current", action="append", default=[],
                         help="name=gate:channel, summed drain current of those devices")
    devices.add_argument("--scale", type=float, default=1e6, help="printed unit per ampere (1e6 for uA)")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "devices":
            figures = device_figures(arguments.show, arguments.netlist, arguments.cell, arguments.instance,
                                     arguments.headroom, arguments.current, arguments.scale)
            for name, figure in figures.items():
                print(f"{name} = {figure:.6g}")
            return 0
        table = read_table(arguments.table)
        scale = next(iter(table.values()))
        values = column(table, arguments.vector)
        if arguments.command == "taps":
            if len(values) != 1:
                raise MeasureError(f"the tap table holds {len(values)} rows, not one operating point")
            divisors = [int(word) for word in arguments.divisors.split(",")]
            errors = tap_errors_mv(values[0], {divisor: column(table, f"v(vref{divisor})")[0] for divisor in divisors})
            for divisor, error in errors.items():
                print(f"err_vref{divisor}_mv = {error:.6g}")
            print(f"tap_err_mv = {max(abs(error) for error in errors.values()):.6g}")
            return 0
        if arguments.command == "drift-pair":
            names = arguments.names.split(",")
            if len(names) != 2 or not all(names):
                raise MeasureError("--names needs two names")
            other = read_table(arguments.other)
            first = box_drift_ppm(scale, values)
            second = box_drift_ppm(next(iter(other.values())), column(other, arguments.vector))
            print(f"{names[0]} = {first:.6g}")
            print(f"{names[1]} = {second:.6g}")
            print(f"{arguments.difference} = {abs(first - second):.6g}")
            return 0
        if arguments.command == "steps":
            smallest, largest = code_steps_lsb(scale, values)
            print(f"step_min_lsb = {smallest:.6g}")
            print(f"step_max_lsb = {largest:.6g}")
            return 0
        if arguments.command == "difference":
            figure = largest_difference(values, column(table, arguments.against)) * arguments.scale
        elif arguments.command == "drift":
            figure = box_drift_ppm(scale, values)
        elif arguments.command == "slope":
            figure = end_slope_ppm(scale, values)
        elif arguments.command == "error":
            signed = worst_error(scale, values, arguments.target) * arguments.scale
            print(f"{arguments.name}_signed = {signed:.6g}")
            figure = abs(signed)
        else:
            if (arguments.band is None) == (arguments.percent is None):
                raise MeasureError("give exactly one of --band and --percent")
            band = arguments.band if arguments.band is not None else abs(values[-1]) * arguments.percent / 100
            figure = settle_time(scale, values, arguments.start, band) * arguments.scale
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.name} = {figure:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
