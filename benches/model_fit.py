#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_fit.py  Model parameters from transistor runs, and the model check
# ----------------------------------------------------------------------------
"""Command of the model bench. At the corner that the sign-off sets, it runs
the whole macro on transistors at codes 0, 32 and 63 from -40 to 125 C at
the production CURV code (benches/curv.inc), and VBG at code 32 for every
CURV code at -40, 27 and 125 C. It fits the parameters of the real-number
model (rtl/restap_model.sv) to the core's VEB and VBG and the buffer's
offset, runs the model in Icarus at codes the fit never saw, and prints the
worst difference from the transistors' VREF. The check runs at the
production CURV code, or at the code in SIGNOFF_CURV (signoff sim --at
curv=N). A run that fails, a table that cannot be read or a fit that cannot
be made ends the program with a message and exit code 2."""

import math
import os
import re
import subprocess
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0 = 300.15

FIT_CODES = (0, 32, 63)
# Codes 10 and 42 set bit 1 with bit 2 clear, so a bit-1 switch on the wrong
# gate shows there. Code 50 did too, but with the bit-1 switches drawn on TG2
# its sweep alternated between 1.13 and 1.23 V from point to point.
CHECK_CODES = (10, 25, 42)
TEMPERATURES = tuple(range(-40, 126, 15))
TAPS = (2, 4, 8, 16, 32)
CURV_CODES = (0, 1, 2, 3)
STEP_TEMPERATURES = (-40, 27, 125)

# The working-point window of a sweep follows its code by about one LSB a
# code, because code 63 reaches 1.30 V at ff_hot and -40 C.
WINDOW_STEP = 0.0021


class ModelError(Exception):
    pass


# ----------------------------------------------------------------------------
# Equations of the model
# ----------------------------------------------------------------------------

def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def veb(celsius, vg0, veb_nom, eta):
    ratio = (celsius + KELVIN) / T0
    return vg0 - (vg0 - veb_nom) * ratio - (eta - 1.0) * thermal_voltage(celsius) * math.log(ratio)


def curvature_weight(celsius, curv, step, emitter):
    """Weight of the correction relative to CURV 0 at 27 C: R5 and the CURV
    string fall by step a code, and Q3's re grows with T."""
    return 1.0 / (1.0 - step * curv + emitter * ((celsius + KELVIN) / T0 - 1.0))


def curvature(celsius, curv, p):
    ratio = (celsius + KELVIN) / T0
    weight = p["curv_weight"] * curvature_weight(celsius, curv, p["curv_step"], p["curv_re"])
    return weight * thermal_voltage(celsius) * (math.log(ratio) + p["curv_level"])


def vbg(celsius, code, p, curv):
    delta = celsius - 27.0
    trim = 1.0 + p["lsb"] * (1.0 + p["lsb_tc"] * delta) * (code - 32)
    ratio = p["a"] * (1.0 + p["a_tc"] * delta)
    core = ratio * veb(celsius, p["vg0"], p["veb_nom"], p["eta"]) + p["b"] * thermal_voltage(celsius)
    return trim * (core + curvature(celsius, curv, p))


def vref(celsius, code, p, curv, supply=1.8):
    offset = p["buf_offset"] + p["buf_offset_tc"] * (celsius - 27.0) + p["line"] * (supply - 1.8)
    return p["buf_gain"] * vbg(celsius, code, p, curv) + p["buf_curv"] * curvature(celsius, curv, p) + offset


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def least_squares(rows, targets):
    """Least-squares solution of rows x = targets, by the normal equations."""
    size = len(rows[0])
    if len(rows) < size or len(rows) != len(targets):
        raise ModelError(f"{len(rows)} points can't fix {size} parameters")
    matrix = [[sum(r[i] * r[j] for r in rows) for j in range(size)] for i in range(size)]
    vector = [sum(r[i] * t for r, t in zip(rows, targets)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(matrix[k][column]))
        if abs(matrix[pivot][column]) < 1e-30:
            raise ModelError("the fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for k in range(size):
            if k != column:
                factor = matrix[k][column] / matrix[column][column]
                matrix[k] = [x - factor * y for x, y in zip(matrix[k], matrix[column])]
                vector[k] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


def fit_veb(temperatures, volts):
    """vg0, veb_nom (VEB at T0) and eta of VEB(T)."""
    rows = []
    for celsius in temperatures:
        ratio = (celsius + KELVIN) / T0
        rows.append([1.0 - ratio, ratio, -thermal_voltage(celsius) * math.log(ratio)])
    vg0, veb_nom, eta_less_one = least_squares(rows, list(volts))
    return {"vg0": vg0, "veb_nom": veb_nom, "eta": eta_less_one + 1.0}


def fit_core(temperatures, vbg_volts, veb_parameters, correction=None):
    """a, a_tc and b of VBG = a (1 + a_tc (T - 27)) VEB(T) + b VT + correction, on the
    fitted VEB(T). a_tc carries the unequal temperature coefficients of R4 and Rout."""
    if correction is None:
        correction = [0.0] * len(temperatures)
    rows = []
    for t in temperatures:
        emitter = veb(t, veb_parameters["vg0"], veb_parameters["veb_nom"], veb_parameters["eta"])
        rows.append([emitter, (t - 27.0) * emitter, thermal_voltage(t)])
    a, a_slope, b = least_squares(rows, [v - c for v, c in zip(vbg_volts, correction)])
    return {"a": a, "a_tc": a_slope / a, "b": b}


def curvature_rows(points, production, step, emitter):
    rows, targets = [], []
    for curv, celsius, difference in points:
        gain = (curvature_weight(celsius, curv, step, emitter)
                - curvature_weight(celsius, production, step, emitter))
        thermal = thermal_voltage(celsius)
        rows.append([gain * thermal * math.log((celsius + KELVIN) / T0), gain * thermal])
        targets.append(difference)
    return rows, targets


def curvature_residual(points, production, step, emitter):
    """Sum of squares, weight and weight times level for one step and re, or None
    where a weight's denominator comes near zero or the fit is singular."""
    for curv in CURV_CODES:
        for celsius in (-40.0, 125.0):
            if 1.0 / curvature_weight(celsius, curv, step, emitter) < 0.05:
                return None
    rows, targets = curvature_rows(points, production, step, emitter)
    try:
        weight, level = least_squares(rows, targets)
    except ModelError:
        return None
    residual = sum((r[0] * weight + r[1] * level - t) ** 2 for r, t in zip(rows, targets))
    return residual, weight, level


def fit_curvature(steps, production):
    """curv_weight, curv_step, curv_re and curv_level from VBG at code 32 at each CURV
    code and temperature, less VBG at the production code and the same temperature.
    The weight and the level enter linearly, so only step and re are searched: on a
    grid first, then by halving a pattern around the best point."""
    temperatures = sorted({celsius for _, celsius in steps})
    if len(temperatures) < 2:
        raise ModelError("the CURV steps need two temperatures or more")
    for curv in CURV_CODES:
        for celsius in temperatures:
            if (curv, celsius) not in steps:
                raise ModelError(f"no VBG at CURV {curv} and {celsius:g} C")
    points = [(curv, celsius, steps[(curv, celsius)] - steps[(production, celsius)])
              for curv in CURV_CODES if curv != production for celsius in temperatures]

    best = None
    for step_index in range(-30, 33):
        for emitter_index in range(-20, 41):
            step, emitter = step_index / 100.0, emitter_index / 20.0
            found = curvature_residual(points, production, step, emitter)
            if found and (best is None or found[0] < best[0][0]):
                best = (found, step, emitter)
    if best is None:
        raise ModelError("the CURV steps can't be fitted")
    (residual, _, _), step, emitter = best
    spans = [0.005, 0.025]
    while max(spans) > 1e-9:
        moved = False
        for move in ((spans[0], 0.0), (-spans[0], 0.0), (0.0, spans[1]), (0.0, -spans[1])):
            found = curvature_residual(points, production, step + move[0], emitter + move[1])
            if found and found[0] < residual:
                residual, step, emitter, moved = found[0], step + move[0], emitter + move[1], True
                break
        if not moved:
            spans = [span / 2.0 for span in spans]

    _, weight, level = curvature_residual(points, production, step, emitter)
    if abs(weight) < 1e-12:
        raise ModelError("the CURV steps show no correction")
    return {"curv_weight": weight, "curv_step": step, "curv_re": emitter, "curv_level": level / weight}


def curvature_error(steps, production, parameters):
    """Largest error of the fitted CURV steps, in V."""
    return max(abs(curvature(celsius, curv, parameters) - curvature(celsius, production, parameters)
                   - (volts - steps[(production, celsius)]))
               for (curv, celsius), volts in steps.items())


def fit_lsb(temperatures, low, middle, high):
    """Relative step per code at 27 C and its slope, from VBG at codes 0, 32 and 63."""
    rows, steps = [], []
    for t, v0, v32, v63 in zip(temperatures, low, middle, high):
        if v32 <= 0:
            raise ModelError(f"VBG at code 32 is {v32:g} V")
        rows += [[1.0, t - 27.0], [1.0, t - 27.0]]
        steps += [(1.0 - v0 / v32) / 32.0, (v63 / v32 - 1.0) / 31.0]
    lsb, slope = least_squares(rows, steps)
    return {"lsb": lsb, "lsb_tc": slope / lsb}


def fit_buffer(points):
    """Gain, correction share, offset at 27 C and offset slope of
    VREF = g VBG + c correction + offset, from (T, VBG, correction, VREF) points.
    The buffer's tail follows the core's current, which the correction lowers,
    so c is seen in the CURV steps alone."""
    rows = [[core, correction, 1.0, t - 27.0] for t, core, correction, _ in points]
    gain, share, offset, slope = least_squares(rows, [out for *_, out in points])
    return {"buf_gain": gain, "buf_curv": share, "buf_offset": offset, "buf_offset_tc": slope}


def worst_difference(model, transistors):
    """Largest absolute difference, in the unit given, and its key."""
    if set(model) != set(transistors) or not model:
        raise ModelError("the model and the transistors were not run at the same points")
    key = max(model, key=lambda k: abs(model[k] - transistors[k]))
    return abs(model[key] - transistors[key]), key


# ----------------------------------------------------------------------------
# Tables and parameter files
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """Rows of a wrdata file (single scale, vector names on the first line)."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in names:
        if name.lower() not in header:
            raise ModelError(f"{path}: no column {name!r}")
        index = header.index(name.lower())
        values = []
        for number, words in enumerate(lines[1:], start=2):
            try:
                value = float(words[index])
            except (IndexError, ValueError):
                raise ModelError(f"{path}: line {number} can't be read") from None
            if not math.isfinite(value):
                raise ModelError(f"{path}: line {number} holds {value}")
            values.append(value)
        columns[name] = values
    return columns


def production_curv(root):
    """The CURV code of benches/curv.inc, which every bench includes."""
    path = os.path.join(root, "benches", "curv.inc")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    found = re.findall(r"(?im)^\s*\.param\s+curv\s*=\s*(\S+)\s*$", text)
    if len(found) != 1 or found[0] not in ("0", "1", "2", "3"):
        raise ModelError(f"{path}: no single .param curv of 0 to 3")
    return int(found[0])


def checked_curv(production):
    """The CURV code of the check: SIGNOFF_CURV where signoff sim sets it, else production."""
    text = os.environ.get("SIGNOFF_CURV", "").strip()
    if not text:
        return production
    try:
        value = float(text)
    except ValueError:
        value = -1.0
    if value not in (0.0, 1.0, 2.0, 3.0):
        raise ModelError(f"SIGNOFF_CURV is {text!r}, not a code of 0 to 3")
    return int(value)


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} {value:.9g}\n")


# ----------------------------------------------------------------------------
# Transistor run
# ----------------------------------------------------------------------------

def top_subcircuit(path):
    """The restap subcircuit alone, without the block includes of its file."""
    with open(path) as handle:
        text = handle.read()
    start = text.find(".subckt restap ")
    end = text.find(".ends restap", start)
    if start < 0 or end < 0:
        raise ModelError(f"{path}: no restap subcircuit")
    return text[start:end + len(".ends restap")] + "\n"


def macro_preamble(root, header, netlist, title):
    """Deck lines up to the control block: the macro in normal mode at code 32."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        top_subcircuit(os.path.join(root, "cells", "restap.spice")),
        ".param code=32",
        f".include {os.path.join(root, 'benches', 'normal_mode.inc')}",
        # The ramp serves the yield samples' transients; op and dc take the
        # dc value.
        "vsupply vdd 0 dc {vdd} pwl(0 0 2u {vdd})",
        "cdac vref 0 2p",
        # KLU takes the same steps as Sparse on the macro in about three
        # quarters of the time. These decks have no .noise, which KLU gets
        # wrong.
        ".option klu",
        # With the curvature correction the core has DC solutions near 0.95 V
        # that a start never reaches; gmin stepping found them in mismatch
        # samples at ss_cold. The nominal decks' operating points start here,
        # and the yield samples take transients from a supply ramp instead.
        ".nodeset v(xmacro.vbg)=1.2",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]


def settle_lines(names):
    """A transient from a supply ramp, and each named node's level once the
    macro has settled, in uV as let vectors NAME_uv. VREF and VBG are taken
    from 1.2 V, because echo keeps six digits."""
    lines = ["tran 50n 40u 0 0.5u"]
    for name, node, origin in names:
        lines += [f"meas tran {name}_v avg v({node}) from=39u to=40u",
                  f"let {name}_uv = ({name}_v - {origin}) * 1e6"]
    return lines


def code_lines(code, supply):
    return [f"alter vfuse{bit} dc={supply * ((code >> bit) & 1):g}" for bit in range(6)]


def curv_lines(curv, supply):
    return [f"alter vcurv{bit} dc={supply * ((curv >> bit) & 1):g}" for bit in range(2)]


# The nodes that the sweeps read, each as (name, node, origin): echo keeps six
# digits, so each level is written in uV from its origin.
SWEEP_NODES = (("vref", "vref", 1.2), ("vbg", "xmacro.vbg", 1.2), ("na", "xmacro.na", 0.0)) + tuple(
    (f"vref{k}", f"vref{k}", 0.0) for k in TAPS)


def transistor_deck(root, header, netlist, production, check_codes=(), check_curv=None):
    """Sweeps at FIT_CODES at the production CURV code and at check_codes at
    check_curv, VBG at code 32 for each CURV code at STEP_TEMPERATURES, and the
    line regulation. Every point is a transient from a supply ramp: a dc sweep
    starts from a fresh operating point, and at CURV 0 and 2 the check codes'
    sweeps at tt began in the off state at -40 and -25 C, as did a curvature
    step on the patched core of trim_bit1_gate."""
    title = "model: restap VREF, VBG and VEB against temperature at fixed codes"
    lines = macro_preamble(root, header, netlist, title) + [
        "save vref vref2 vref4 vref8 vref16 vref32 xmacro.vbg xmacro.na",
    ]
    supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    sweeps = [(code, production) for code in FIT_CODES]
    sweeps += [(code, production if check_curv is None else check_curv) for code in check_codes]
    names = " ".join(f"{name}_uv" for name, _, _ in SWEEP_NODES)
    values = " ".join(f"$&{name}_uv" for name, _, _ in SWEEP_NODES)
    for code, curv in sweeps:
        lines += code_lines(code, supply) + curv_lines(curv, supply) + [
            f"echo \"temperature {names}\" > code{code}.txt"]
        for celsius in TEMPERATURES:
            lines += [f"option temp={celsius}"] + settle_lines(SWEEP_NODES) + [
                f"echo \"{celsius} {values}\" >> code{code}.txt", "destroy all"]

    # CURV steps at code 32
    nodes = SWEEP_NODES[1::-1]
    lines += code_lines(32, supply) + ["echo \"curv temp vbg_uv vref_uv\" > curv.txt"]
    for curv in CURV_CODES:
        lines += curv_lines(curv, supply)
        for celsius in STEP_TEMPERATURES:
            lines += [f"option temp={celsius}"] + settle_lines(nodes) + [
                f"echo \"{curv} {celsius} $&vbg_uv $&vref_uv\" >> curv.txt", "destroy all"]

    # Line regulation at 27 C and code 32, each end a ramp to that supply
    lines += curv_lines(production, supply)
    lines.append("option temp=27")
    for end in (1.62, 1.98):
        lines += [f"alter @vsupply[pwl] = [ 0 0 2u {end} ]"] + settle_lines(nodes) + [
            f"echo \"{end} $&vref_uv $&vbg_uv\" >> line.txt", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# The sign-off's own decks run with ngbehavior=hsa, under which each point of
# a DC sweep and each operating point of this macro is solved afresh through
# gmin stepping. Every point of these decks is a transient from a supply
# ramp, whose operating point at 0 V is trivial. The nominal decks run
# without hsa, and the mismatch samples keep it, as the sign-off's decks do.
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
"""
SPICE_INIT_FRESH_POINTS = SPICE_INIT + "set ngbehavior=hsa\n"


def run(command, folder, log, fresh_points=False):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT_FRESH_POINTS if fresh_points else SPICE_INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    with open(os.path.join(folder, log), "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise ModelError(f"{' '.join(command)} failed (exit {result.returncode}), see {log}")
    with open(os.path.join(folder, log)) as handle:
        for line in handle:
            if line.lower().startswith("error") or " error:" in line.lower():
                raise ModelError(f"{' '.join(command)}: {line.strip()}, see {log}")


def line_slope(folder):
    """VREF per volt of supply from the two ends of line.txt (supply in V,
    then VREF and VBG in uV from 1.2 V)."""
    path = os.path.join(folder, "line.txt")
    try:
        with open(path) as handle:
            rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise ModelError(f"{path}: a line can't be read") from None
    if len(rows) != 2 or any(len(row) != 3 for row in rows):
        raise ModelError(f"{path}: two rows of supply, VREF and VBG are needed")
    rows = [[supply, 1.2 + reference * 1e-6, 1.2 + core * 1e-6] for supply, reference, core in rows]
    for supply, _, core in rows:
        if not 1.1 < core < 1.3:
            raise ModelError(f"{path}: VBG is {core:g} V at {supply:g} V, off the working point")
    (low, vref_low, _), (high, vref_high, _) = sorted(rows)
    return (vref_high - vref_low) / (high - low)


def check_working_point(name, temperatures, volts, largest_step=0.010, shift=0.0):
    """VBG near 1.2 V at every point, with no jump between neighbours. The
    core's curve moves a few mV over the whole range, so a step of 10 mV or
    more is a sweep that has left the working point. At another CURV code the
    window moves by shift, the change of VBG from the production code."""
    for celsius, volt in zip(temperatures, volts):
        if not 1.1 + shift < volt < 1.3 + shift:
            raise ModelError(f"{name}, {celsius} C: VBG is {volt:g} V, off the working point")
    for (t1, v1), (t2, v2) in zip(zip(temperatures, volts), zip(temperatures[1:], volts[1:])):
        if abs(v2 - v1) >= largest_step:
            raise ModelError(f"{name}: VBG moves {(v2 - v1) * 1e3:.1f} mV from {t1} to {t2} C, off the working point")


def curvature_steps(folder):
    """VBG and VREF at code 32 by CURV code and temperature, from curv.txt."""
    table = read_columns(os.path.join(folder, "curv.txt"), ["curv", "temp", "vbg_uv", "vref_uv"])
    keys = [(round(c), round(t)) for c, t in zip(table["curv"], table["temp"])]
    if sorted(keys) != sorted((c, t) for c in CURV_CODES for t in STEP_TEMPERATURES):
        raise ModelError(f"curv.txt: not every CURV code at {STEP_TEMPERATURES} C")
    steps, references = {}, {}
    for (curv, celsius), core, out in zip(keys, table["vbg_uv"], table["vref_uv"]):
        volts = 1.2 + core * 1e-6
        if not 1.1 < volts < 1.3:
            raise ModelError(f"curv.txt: VBG is {volts:g} V at CURV {curv} and {celsius} C, off the working point")
        steps[(curv, celsius)] = volts
        references[(curv, celsius)] = 1.2 + out * 1e-6
    return steps, references


def window_shift(code):
    return WINDOW_STEP * (code - 32)


def read_settled(path, nodes, temperatures):
    """A table of settled levels (a temperature column, then NAME_uv for each
    of nodes) as volts by vector name v(NODE), with the temperatures as
    temp-sweep."""
    read = read_columns(path, ["temperature"] + [f"{name}_uv" for name, _, _ in nodes])
    if [round(t) for t in read["temperature"]] != list(temperatures):
        raise ModelError(f"{path}: the temperatures are not {tuple(temperatures)}")
    table = {"temp-sweep": read["temperature"]}
    for name, node, origin in nodes:
        table[f"v({node})"] = [origin + value * 1e-6 for value in read[f"{name}_uv"]]
    return table


def transistor_curves(folder, codes, shifts=None):
    """Sweeps by code. shifts gives a code's window shift at another CURV code."""
    shifts = shifts or {}
    curves = {}
    for code in codes:
        table = read_settled(os.path.join(folder, f"code{code}.txt"), SWEEP_NODES, TEMPERATURES)
        check_working_point(f"code {code}", TEMPERATURES, table["v(xmacro.vbg)"],
                            shift=window_shift(code) + shifts.get(code, 0.0))
        curves[code] = table
    return curves


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

def model_curves(root, folder, parameters_path, codes, curv):
    points = os.path.join(folder, "points.txt")
    with open(points, "w") as handle:
        for code in codes:
            for celsius in TEMPERATURES:
                handle.write(f"{code} {celsius}\n")
    image = os.path.join(folder, "model_vref.vvp")
    run(["iverilog", "-g2012", "-o", image,
         os.path.join(root, "rtl", "restap_model.sv"),
         os.path.join(root, "rtl", "trim_search.sv"),
         os.path.join(root, "benches", "model", "tb_model_vref.sv")], folder, "iverilog.log")
    supply = os.environ.get("SIGNOFF_VDD", "1.8")
    run(["vvp", "-n", image, f"+parameters={parameters_path}", f"+points={points}", "+out=model.txt",
         f"+vdd={supply}", f"+curv={curv}"], folder, "vvp.log")
    values = {}
    try:
        with open(os.path.join(folder, "model.txt")) as handle:
            for number, line in enumerate(handle, start=1):
                words = line.split()
                if len(words) != 3:
                    raise ModelError(f"model.txt: line {number} can't be read")
                values[(int(words[0]), int(round(float(words[1]))))] = float(words[2])
    except (OSError, ValueError) as error:
        raise ModelError(f"model.txt: {error}") from None
    return values


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def fit_parameters(curves, steps, references, production):
    middle = curves[32]
    parameters = fit_veb(TEMPERATURES, middle["v(xmacro.na)"])
    parameters.update(fit_curvature(steps, production))
    correction = [curvature(t, production, parameters) for t in TEMPERATURES]
    parameters.update(fit_core(TEMPERATURES, middle["v(xmacro.vbg)"], parameters, correction))
    parameters.update(fit_lsb(TEMPERATURES, curves[0]["v(xmacro.vbg)"], middle["v(xmacro.vbg)"],
                              curves[63]["v(xmacro.vbg)"]))
    points = [(t, curves[c]["v(xmacro.vbg)"][i], correction[i], curves[c]["v(vref)"][i])
              for c in FIT_CODES for i, t in enumerate(TEMPERATURES)]
    points += [(t, steps[(c, t)], curvature(t, c, parameters), references[(c, t)]) for c, t in steps]
    parameters.update(fit_buffer(points))
    at27 = min(range(len(TEMPERATURES)), key=lambda i: abs(TEMPERATURES[i] - 27))
    for k in TAPS:
        parameters[f"tap_err{k}"] = middle[f"v(vref{k})"][at27] * k / middle["v(vref)"][at27] - 1.0
    parameters["line"] = 0.0
    parameters["cmp_offset"] = 0.0
    parameters["t_start"] = 15.0
    return parameters


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model_fit.py: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        production = production_curv(root)
        curv = checked_curv(production)
        codes = FIT_CODES + CHECK_CODES
        with open(os.path.join(folder, "model_run.sp"), "w") as handle:
            handle.write(transistor_deck(root, header, netlist, production, CHECK_CODES, curv))
        run(["ngspice", "-b", "model_run.sp"], folder, "ngspice.log")
        steps, references = curvature_steps(folder)
        shift = steps[(curv, 27)] - steps[(production, 27)]
        curves = transistor_curves(folder, codes, {code: shift for code in CHECK_CODES})
        parameters = fit_parameters(curves, steps, references, production)
        parameters["line"] = line_slope(folder)
        supply = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        parameters["buf_offset"] -= parameters["line"] * (supply - 1.8)
        parameters_path = os.path.join(folder, "parameters.txt")
        write_parameters(parameters_path, parameters)

        model = model_curves(root, folder, parameters_path, CHECK_CODES, curv)
        transistors = {(code, celsius): curves[code]["v(vref)"][i]
                       for code in CHECK_CODES for i, celsius in enumerate(TEMPERATURES)}
        fitted = model_curves(root, folder, parameters_path, FIT_CODES, production)
        fitted_transistors = {(code, celsius): curves[code]["v(vref)"][i]
                              for code in FIT_CODES for i, celsius in enumerate(TEMPERATURES)}
        error, (code, celsius) = worst_difference(model, transistors)
        fit_error, _ = worst_difference(fitted, fitted_transistors)
        curv_error = curvature_error(steps, production, parameters)
    except ModelError as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 2
    for name, value in parameters.items():
        print(f"param_{name} = {value:.6g}")
    print(f"fit_err_mv = {fit_error * 1e3:.4f}")
    print(f"curv_fit_err_mv = {curv_error * 1e3:.4f}")
    print(f"curv_code = {curv}")
    print(f"worst_code = {code}")
    print(f"worst_temp = {celsius}")
    print(f"vref_err_mv = {error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
