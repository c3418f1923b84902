#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  Datasheet plots from the benches' written curves
# ----------------------------------------------------------------------------
"""Draw the datasheet's PNG plots from the runs of `make plots`.

Usage: plots.py RUNS OUT, where RUNS holds trim/ (the trim bench over corners
and samples), steps/ (the core's 64 codes at each corner at 27 C), curv/ (the
slope bench at every curvature code and corner) and one folder per corner
with the psrr, load and startup runs.
"""

import subprocess
import sys
from pathlib import Path

try:
    import matplotlib
except ImportError:
    subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "matplotlib"], check=True)
    import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -40 C", "ff_hot": "ff, 1.98 V, 125 C"}
SUPPLIES = {"tt": "tt, 1.8 V", "ss_cold": "ss, 1.62 V", "ff_hot": "ff, 1.98 V"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (4.8, 3.2)
DPI = 100


# ---- Reading ----

def read_table(path):
    """Columns of a whitespace table whose first line names them."""
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            continue
        for name, field in zip(names, fields):
            columns[name].append(float(field))
    return columns


def corner_runs(runs, bench, name):
    """The file `name` of each corner's run of `bench`, by corner."""
    found = {}
    for corner in CORNERS:
        matches = sorted((runs / corner / "spec" / bench).glob(f"*/{name}"))
        if matches:
            found[corner] = matches[0]
    return found


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ---- Plots ----

def plot_drift(runs, out):
    figure, axes = new_axes()
    nominal = set()
    values = []
    for path in sorted((runs / "trim" / "spec" / "trim").glob("*/drift.txt")):
        run = path.parent.name
        corner = next((name for name in CORNERS if run.startswith(name + "_")), None)
        if corner is None:
            continue
        table = read_table(path)
        sample = "_sample_" in run
        millivolts = [value * 1e3 for value in table["vref"]]
        values += millivolts
        axes.plot(table["temperature"], millivolts,
                  color=COLOURS[corner], linewidth=0.8 if sample else 1.6,
                  alpha=0.5 if sample else 1.0,
                  label=None if sample else SUPPLIES[corner])
        if not sample:
            nominal.add(corner)
    if not nominal:
        plt.close(figure)
        return 0
    axes.axhspan(1196, 1204, color="0.85", zorder=0)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF after trim at 27 C", fontsize=10)
    # Headroom above the curves for the legend
    low, high = min(values), max(values)
    axes.set_ylim(min(low, 1196) - 1, max(high, 1204) + 0.4 * (max(high, 1204) - min(low, 1196)))
    axes.legend(fontsize=7, ncol=3, loc="upper center", title="thin lines: mismatch samples",
                title_fontsize=7)
    save(figure, out / "vref_temperature.png")
    return len(nominal)


def plot_psrr(runs, out):
    figure, axes = new_axes()
    found = corner_runs(runs, "psrr", "psrr.txt")
    for corner, path in found.items():
        table = read_table(path)
        axes.semilogx(table["frequency"], table["rejection"], color=COLOURS[corner],
                      label=CORNERS[corner])
    axes.axhline(40, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR at VREF (dB)")
    axes.set_title("Supply rejection", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, out / "psrr.png")
    return len(found)


def plot_load(runs, out):
    figure, axes = new_axes()
    switch = 2e-6
    found = corner_runs(runs, "load", "load.txt")
    for corner, path in found.items():
        table = read_table(path)
        times, values = table["time"], table["v(vref)"]
        before = next(value for time, value in zip(times, values) if time >= switch - 10e-9)
        window = [(time, value) for time, value in zip(times, values)
                  if switch - 10e-9 <= time <= switch + 120e-9]
        axes.plot([(time - switch) * 1e9 for time, _ in window],
                  [(value - before) * 1e3 for _, value in window],
                  color=COLOURS[corner], label=CORNERS[corner])
    axes.axhspan(-1, 1, color="0.85", zorder=0)
    axes.axvline(70, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Time after the switch closes (ns)")
    axes.set_ylabel("VREF change (mV)")
    axes.set_title("Discharged 0.5 pF switched onto VREF", fontsize=10)
    axes.legend(fontsize=7)
    save(figure, out / "load_step.png")
    return len(found)


def plot_startup(runs, out):
    figure, axes = new_axes()
    found = corner_runs(runs, "startup", "startup.txt")
    for corner, path in found.items():
        table = read_table(path)
        axes.plot([time * 1e6 for time in table["time"]], table["v(vref)"],
                  color=COLOURS[corner], label=CORNERS[corner])
    axes.axvspan(0, 10, color="0.9", zorder=0)
    axes.axvline(20, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 40)
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("VREF (V)")
    axes.set_title("Start-up, 10 us supply ramp", fontsize=10)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, out / "startup.png")
    return len(found)


def plot_trim(runs, out):
    figure, axes = new_axes()
    found = {}
    for corner in CORNERS:
        matches = sorted((runs / "steps" / "spec" / "core_trim_steps").glob(f"{corner}_*/steps.txt"))
        if matches:
            found[corner] = matches[0]
    for corner, path in found.items():
        table = read_table(path)
        axes.plot(table["code"], table["vbg"], color=COLOURS[corner], marker=".", markersize=2,
                  linewidth=0.8, label=f"{SUPPLIES[corner]}, 27 C")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("VBG (V)")
    axes.set_title("Trim transfer of the core at 27 C", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, out / "trim_transfer.png")
    return len(found)


def plot_curvature(runs, out):
    """VREF at code 32 against temperature, each curvature code, three corners."""
    figure, axes = plt.subplots(1, 3, figsize=(SIZE[0] * 2, SIZE[1]), dpi=DPI, sharey=True)
    styles = ["-", "--", "-.", ":"]
    count = 0
    for axis, corner in zip(axes, CORNERS):
        paths = sorted((runs / "curv" / "spec" / "slope").glob(f"{corner}_curv_*/slope.txt"))
        for path in paths:
            code = int(float(path.parent.name.rsplit("_", 1)[1]))
            table = read_table(path)
            millivolts = [value * 1e3 for value in table["v(vref)"]]
            middle = millivolts[len(millivolts) // 2]
            axis.plot(table["temp-sweep"], [value - middle for value in millivolts],
                      color=COLOURS[corner], linestyle=styles[code], label=f"CURV {code}")
        if len(paths) == 4:
            count += 1
        axis.grid(True, linewidth=0.4, alpha=0.6)
        axis.set_title(SUPPLIES[corner], fontsize=9)
        axis.set_xlabel("Temperature (C)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("VREF less its 50 C value (mV)")
    save(figure, out / "vref_curvature.png")
    return count


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    runs, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    # Every plot needs every corner's curve
    counts = {
        "vref_temperature": plot_drift(runs, out),
        "psrr": plot_psrr(runs, out),
        "load_step": plot_load(runs, out),
        "startup": plot_startup(runs, out),
        "trim_transfer": plot_trim(runs, out),
        "vref_curvature": plot_curvature(runs, out),
    }
    short = [name for name, count in counts.items() if count < len(CORNERS)]
    if short:
        sys.exit(f"too few curves for {', '.join(short)} in {runs}")


if __name__ == "__main__":
    main()
