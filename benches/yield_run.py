#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# yield_run.py  Trim yield of model instances drawn from transistor samples
# ----------------------------------------------------------------------------
"""Command of the yield bench. At the corner that the sign-off sets, it runs
mismatch samples of the macro (VEB, VBG and VREF against temperature at code
32, VBG at codes 0 and 63) and of the trim comparator (its offset), fits the
model's parameters to each sample, draws model instances with the samples'
means and covariance, and trims each with the RTL search in Icarus through
the model's comparator and the tester's pad, at the production CURV code of
benches/curv.inc. It prints the share of instances within 1.196 to 1.204 V
at 27 C with a drift of 100 ppm/C or less and TRIM_FAIL low, and the share
within 4 mV of 1.200 V from -40 to 125 C. Anything that can't be run or read,
and a covariance of lower rank than the terms drawn, ends the program with
exit code 2."""

import os
import random
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
from model_fit import ModelError  # noqa: E402

# Each sample fits the nine drawn terms below, so the covariance needs ten
# samples for its full rank, and twenty give it nineteen degrees of freedom.
# The curvature terms stay at the nominal fit, because the samples run at the
# production CURV code alone, where a, a_tc and b take up their spread.
SAMPLES = 20
SAMPLE_SEED = 7001
DRAW_SEED = 7002
INSTANCES = 2000
SAMPLE_TEMPERATURES = (-40, -7, 26, 59, 92, 125)
PAD = 1.2000
DRAWN = ("vg0", "veb_nom", "eta", "a", "a_tc", "b", "lsb", "buf_offset", "cmp_offset")
# VREF, VBG and node A, as (name, node, origin) for the samples' tables
SAMPLE_NODES = model_fit.SWEEP_NODES[:3]


# ----------------------------------------------------------------------------
# Instances from samples
# ----------------------------------------------------------------------------

def draw_instances(samples, count, seed):
    """Instances with the samples' mean and covariance: the mean plus a random
    combination of the samples' deviations, each weighted by a unit normal
    over the square root of (samples - 1)."""
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} samples can't give a spread")
    names = list(samples[0])
    mean = {n: sum(s[n] for s in samples) / len(samples) for n in names}
    scale = (len(samples) - 1) ** -0.5
    generator = random.Random(seed)
    instances = []
    for _ in range(count):
        weights = [generator.gauss(0.0, 1.0) * scale for _ in samples]
        instances.append({n: mean[n] + sum(w * (s[n] - mean[n]) for w, s in zip(weights, samples))
                          for n in names})
    return instances


def covariance_rank(samples, names, tolerance=1e-9):
    """Rank of the samples' covariance over names, each term scaled to unit
    spread, by Gram-Schmidt on the deviations from the mean."""
    count = len(samples)
    columns = []
    for name in names:
        values = [s[name] for s in samples]
        mean = sum(values) / count
        deviations = [v - mean for v in values]
        norm = sum(d * d for d in deviations) ** 0.5
        if norm > 0.0:
            columns.append([d / norm for d in deviations])
    basis = []
    for column in columns:
        for vector in basis:
            projection = sum(c * v for c, v in zip(column, vector))
            column = [c - projection * v for c, v in zip(column, vector)]
        norm = sum(c * c for c in column) ** 0.5
        if norm > tolerance:
            basis.append([c / norm for c in column])
    return len(basis)


def check_rank(samples, names):
    rank = covariance_rank(samples, names)
    if rank < len(names):
        raise ModelError(f"the covariance of {len(samples)} samples has rank {rank}, short of the "
                         f"{len(names)} terms drawn")
    return rank


def box_drift_ppm(temperatures, volts):
    middle = min(range(len(temperatures)), key=lambda i: abs(temperatures[i] - 27))
    return (max(volts) - min(volts)) / (volts[middle] * (temperatures[-1] - temperatures[0])) * 1e6


def judge(results, temperatures):
    """Yield and headline share, in percent, from rows of code, fail, VREF at 27 C and VREF(T)."""
    if not results:
        raise ModelError("no trimmed instances")
    good = headline = 0
    for fail, at27, curve in results:
        drift = box_drift_ppm(temperatures, curve)
        if not fail and 1.196 <= at27 <= 1.204 and drift <= 100.0:
            good += 1
        if not fail and max(abs(v - 1.2) for v in curve) <= 0.004:
            headline += 1
    return 100.0 * good / len(results), 100.0 * headline / len(results)


# ----------------------------------------------------------------------------
# Transistor samples
# ----------------------------------------------------------------------------

def sample_header(header, seed, folder):
    with open(header) as handle:
        text = handle.read()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"\.option seed=\d+", text):
        raise ModelError(f"{header}: no mismatch switch or seed to set")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"\.option seed=\d+", f".option seed={seed}", text)
    path = os.path.join(folder, f"header_{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def macro_deck(root, header, netlist, supply):
    """Each temperature and each code end is a transient of its own from a
    supply ramp. A dc sweep solves each point afresh under the sign-off's
    HSPICE compatibility mode, and with the curvature correction in, gmin
    stepping landed mismatch samples on DC solutions that no start reaches."""
    title = "yield: restap VEB, VBG and VREF of one mismatch sample"
    nodes = SAMPLE_NODES
    lines = model_fit.macro_preamble(root, header, netlist, title) + [
        "save vref xmacro.vbg xmacro.na",
        "echo \"temperature vref_uv vbg_uv na_uv\" > sample.txt",
    ]
    for celsius in SAMPLE_TEMPERATURES:
        lines += [f"option temp={celsius}"] + model_fit.settle_lines(nodes) + [
            f"echo \"{celsius} $&vref_uv $&vbg_uv $&na_uv\" >> sample.txt", "destroy all"]
    lines += ["option temp=27", "echo \"code vbg_uv\" > ends.txt"]
    for code in (0, 32, 63):
        for bit in range(6):
            lines.append(f"alter vfuse{bit} dc={supply * ((code >> bit) & 1):g}")
        lines += model_fit.settle_lines(nodes[1:2]) + [f"echo \"{code} $&vbg_uv\" >> ends.txt", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_deck(root, header, netlist):
    """The comparator bench's circuit, SWAP low, with the sample's header."""
    with open(os.path.join(root, "benches", "cmp_block.sp")) as handle:
        text = handle.read()
    body = text[text.index(".option trtol"):text.index(".control")]
    return "\n".join([
        "yield: trim comparator offset of one mismatch sample",
        f".include {header}",
        f".include {netlist}",
        f".include {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        body,
        ".control",
        "save v(inp) v(out)",
        "tran 20n 790u 0 0.5u",
        "meas tran trip_a find v(inp) when v(out)=0.9 rise=1 td=20u",
        "let offset = trip_a - pad",
        "echo \"offset_v = $&offset\" > offset.txt",
        ".endc",
        ".end",
        "",
    ])


def read_offset(folder):
    path = os.path.join(folder, "offset.txt")
    try:
        with open(path) as handle:
            name, _, value = handle.read().split()
        if name != "offset_v":
            raise ValueError
        return float(value)
    except (OSError, ValueError):
        raise ModelError(f"{path}: no comparator offset") from None


def read_sample(folder):
    """Temperatures and VREF, VBG and node A in volts from sample.txt, which
    holds them in uV (VREF and VBG from 1.2 V)."""
    table = model_fit.read_settled(os.path.join(folder, "sample.txt"), SAMPLE_NODES, SAMPLE_TEMPERATURES)
    return [round(t) for t in table["temp-sweep"]], table


def sample_parameters(folder, nominal, production):
    temperatures, table = read_sample(folder)
    model_fit.check_working_point(folder, temperatures, table["v(xmacro.vbg)"])
    # VBG at the three codes, in uV from 1.2 V because echo keeps six digits
    ends = model_fit.read_columns(os.path.join(folder, "ends.txt"), ["code", "vbg_uv"])
    if [round(c) for c in ends["code"]] != [0, 32, 63]:
        raise ModelError(f"{folder}: ends.txt lacks codes 0, 32 and 63")
    parameters = model_fit.fit_veb(temperatures, table["v(xmacro.na)"])
    correction = [model_fit.curvature(t, production, nominal) for t in temperatures]
    parameters.update(model_fit.fit_core(temperatures, table["v(xmacro.vbg)"], parameters, correction))
    low, middle, high = (1.2 + value * 1e-6 for value in ends["vbg_uv"])
    parameters["lsb"] = ((1.0 - low / middle) / 32.0 + (high / middle - 1.0) / 31.0) / 2.0
    gain, share = nominal["buf_gain"], nominal["buf_curv"]
    offsets = [r - gain * b - share * c for r, b, c in zip(table["v(vref)"], table["v(xmacro.vbg)"], correction)]
    slope = nominal["buf_offset_tc"]
    parameters["buf_offset"] = sum(o - slope * (t - 27.0) for o, t in zip(offsets, temperatures)) / len(offsets)
    return parameters


# ----------------------------------------------------------------------------
# Trim of the instances
# ----------------------------------------------------------------------------

def write_instances(path, instances, nominal):
    names = list(nominal)
    with open(path, "w") as handle:
        handle.write(f"{len(instances)} {len(names)}\n")
        handle.write(" ".join(names) + "\n")
        for instance in instances:
            values = [instance.get(n, nominal[n]) for n in names]
            handle.write(" ".join(f"{v:.9g}" for v in values) + "\n")


def read_trims(path, count, temperatures):
    results = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, start=1):
                words = line.split()
                if len(words) != 3 + len(temperatures):
                    raise ModelError(f"{path}: line {number} can't be read")
                results.append((int(words[1]) != 0, float(words[2]), [float(w) for w in words[3:]]))
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except ValueError:
        raise ModelError(f"{path}: a value can't be read") from None
    if len(results) != count:
        raise ModelError(f"{path}: {len(results)} instances trimmed of {count}")
    return results


def main():
    root = os.getcwd()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"yield_run.py: the sign-off's settings are missing ({error})", file=sys.stderr)
        return 2
    try:
        # Nominal fit, for the parameters that mismatch doesn't draw
        production = model_fit.production_curv(root)
        with open(os.path.join(folder, "nominal.sp"), "w") as handle:
            handle.write(model_fit.transistor_deck(root, header, netlist, production))
        model_fit.run(["ngspice", "-b", "nominal.sp"], folder, "nominal.log")
        nominal = model_fit.fit_parameters(model_fit.transistor_curves(folder, model_fit.FIT_CODES),
                                           *model_fit.curvature_steps(folder), production)
        nominal["line"] = model_fit.line_slope(folder)
        nominal["buf_offset"] -= nominal["line"] * (supply - 1.8)

        # Mismatch samples of the macro and the comparator
        samples = []
        for index in range(SAMPLES):
            seed = SAMPLE_SEED + index
            place = os.path.join(folder, f"sample_{index + 1}")
            os.makedirs(place, exist_ok=True)
            sampled = sample_header(header, seed, place)
            with open(os.path.join(place, "macro.sp"), "w") as handle:
                handle.write(macro_deck(root, sampled, netlist, supply))
            model_fit.run(["ngspice", "-b", "macro.sp"], place, "macro.log", fresh_points=True)
            parameters = sample_parameters(place, nominal, production)
            parameters["buf_offset"] -= nominal["line"] * (supply - 1.8)
            with open(os.path.join(place, "comparator.sp"), "w") as handle:
                handle.write(comparator_deck(root, sampled, netlist))
            model_fit.run(["ngspice", "-b", "comparator.sp"], place, "comparator.log", fresh_points=True)
            parameters["cmp_offset"] = -read_offset(place)
            samples.append({n: parameters[n] for n in DRAWN})

        # Instances, trimmed by the RTL through the model
        rank = check_rank(samples, DRAWN)
        instances = draw_instances(samples, INSTANCES, DRAW_SEED)
        write_instances(os.path.join(folder, "instances.txt"), instances, nominal)
        image = os.path.join(folder, "yield.vvp")
        model_fit.run(["iverilog", "-g2012", "-o", image,
                       os.path.join(root, "rtl", "restap_model.sv"),
                       os.path.join(root, "rtl", "trim_search.sv"),
                       os.path.join(root, "benches", "model", "tb_yield.sv")], folder, "iverilog.log")
        model_fit.run(["vvp", "-n", image, "+instances=instances.txt", "+out=trims.txt",
                       f"+vdd={supply}", f"+pad={PAD}", f"+curv={production}"], folder, "vvp.log")
        results = read_trims(os.path.join(folder, "trims.txt"), INSTANCES, model_fit.TEMPERATURES)
        yield_pct, headline_pct = judge(results, model_fit.TEMPERATURES)
    except ModelError as error:
        print(f"yield_run.py: {error}", file=sys.stderr)
        return 2
    for name in DRAWN:
        values = [s[name] for s in samples]
        mean = sum(values) / len(values)
        sigma = (sum((v - mean) ** 2 for v in values) / (len(values) - 1)) ** 0.5
        print(f"sigma_{name} = {sigma:.4g}")
    print(f"samples = {len(samples)}")
    print(f"covariance_rank = {rank}")
    print(f"failed_pct = {100.0 * sum(r[0] for r in results) / len(results):.2f}")
    print(f"headline_yield_pct = {headline_pct:.2f}")
    print(f"yield_pct = {yield_pct:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
