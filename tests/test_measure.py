# ----------------------------------------------------------------------------
# test_measure.py  Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *map(str, arguments)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


# ----------------------------------------------------------------------------
# Box-method drift
# ----------------------------------------------------------------------------

TEMPERATURES = [-40 + 5 * step for step in range(34)]


def test_drift_of_a_straight_line():
    volts = [1.2 + 1e-4 * (t - 27) for t in TEMPERATURES]
    assert measure.box_drift_ppm(TEMPERATURES, volts) == pytest.approx(1e-4 / 1.2 * 1e6, rel=1e-6)


def test_drift_sign_of_the_slope_does_not_matter():
    rising = [1.2 + 2e-5 * (t - 27) for t in TEMPERATURES]
    falling = [1.2 - 2e-5 * (t - 27) for t in TEMPERATURES]
    assert measure.box_drift_ppm(TEMPERATURES, rising) == pytest.approx(measure.box_drift_ppm(TEMPERATURES, falling))


def test_drift_of_a_bow_takes_its_peak_and_both_ends():
    # Peak 1.2045 V at 40 C, so the lower end is the hot one (125 C)
    volts = [1.2045 - 4e-7 * (t - 40) ** 2 for t in TEMPERATURES]
    spread = 1.2045 - min(volts[0], volts[-1])
    reference = 1.2045 - 4e-7 * (27 - 40) ** 2
    assert measure.box_drift_ppm(TEMPERATURES, volts) == pytest.approx(spread / reference / 165 * 1e6, rel=1e-4)
    shifted = [1.2045 - 4e-7 * (t - 60) ** 2 for t in TEMPERATURES]
    assert measure.box_drift_ppm(TEMPERATURES, shifted) > 1.1 * (measure.box_drift_ppm(TEMPERATURES, volts))


def test_drift_needs_the_whole_range():
    with pytest.raises(measure.MeasureError):
        measure.box_drift_ppm(TEMPERATURES[2:], [1.2] * 32)


def test_drift_refuses_an_unsorted_sweep():
    with pytest.raises(measure.MeasureError):
        measure.box_drift_ppm(list(reversed(TEMPERATURES)), [1.2] * 34)


def test_drift_from_the_command_line(tmp_path):
    table = write_table(tmp_path / "drift.txt", ["temp-sweep", "v(vref)"],
                        [(t, 1.2 + 5e-5 * (t - 27)) for t in TEMPERATURES])
    code, out, _ = run("drift", table)
    assert code == 0
    name, value = out.strip().split(" = ")
    assert name == "drift_ppm"
    assert float(value) == pytest.approx(5e-5 / 1.2 * 1e6, rel=1e-5)


# ----------------------------------------------------------------------------
# End-to-end slope
# ----------------------------------------------------------------------------

# The drift bench's own grid: twelve points 15 C apart, so 27 C lies between two
SLOPE_TEMPERATURES = [-40 + 15 * step for step in range(12)]


def test_slope_of_a_straight_line_keeps_its_sign():
    rising = [1.2 + 3e-6 * (t - 27) for t in SLOPE_TEMPERATURES]
    falling = [1.2 - 6e-6 * (t - 27) for t in SLOPE_TEMPERATURES]
    assert measure.end_slope_ppm(SLOPE_TEMPERATURES, rising) == pytest.approx(3e-6 / 1.2 * 1e6, rel=1e-6)
    assert measure.end_slope_ppm(SLOPE_TEMPERATURES, falling) == pytest.approx(-6e-6 / 1.2 * 1e6, rel=1e-6)


def test_slope_of_a_symmetric_bow_is_zero_while_its_drift_is_not():
    volts = [1.2 - 2e-7 * (t - 42.5) ** 2 for t in SLOPE_TEMPERATURES]
    assert measure.end_slope_ppm(SLOPE_TEMPERATURES, volts) == pytest.approx(0.0, abs=1e-9)
    assert measure.box_drift_ppm(SLOPE_TEMPERATURES, volts) > 5


def test_slope_needs_the_whole_range():
    with pytest.raises(measure.MeasureError):
        measure.end_slope_ppm(SLOPE_TEMPERATURES[1:], [1.2] * 11)


def test_slope_from_the_command_line(tmp_path):
    table = write_table(tmp_path / "drift.txt", ["temperature", "vref"],
                        [(t, 1.2 - 4e-5 * (t - 27)) for t in SLOPE_TEMPERATURES])
    code, out, _ = run("slope", table, "--vector", "vref")
    assert code == 0
    name, value = out.strip().split(" = ")
    assert name == "slope_ppm"
    assert float(value) == pytest.approx(-4e-5 / 1.2 * 1e6, rel=1e-5)


def test_slope_of_a_garbled_table_fails(tmp_path):
    (tmp_path / "drift.txt").write_text("temperature vref\n-40 1.2\n-25 x\n")
    code, _, err = run("slope", tmp_path / "drift.txt", "--vector", "vref")
    assert code == 2
    assert "not a number" in err


# ----------------------------------------------------------------------------
# Error against a target over temperature
# ----------------------------------------------------------------------------

def test_error_of_a_bow_is_its_lower_end():
    # 1.2010 V at 30 C, falling 8 mV by 125 C and 4.7 mV by -40 C
    volts = [1.2010 - 9.8e-7 * (t - 30) ** 2 for t in TEMPERATURES]
    expected = volts[-1] - 1.2
    assert measure.worst_error(TEMPERATURES, volts, 1.2) == pytest.approx(expected, rel=1e-9)
    assert expected < -7e-3


def test_error_picks_the_larger_of_unequal_ends_in_both_orders():
    high_cold = [1.2 + 3e-3 - 5e-5 * (t + 40) for t in TEMPERATURES]
    high_hot = [1.2 + 3e-3 - 5e-5 * (125 - t) for t in TEMPERATURES]
    assert measure.worst_error(TEMPERATURES, high_cold, 1.2) == pytest.approx(3e-3 - 5e-5 * 165)
    assert measure.worst_error(TEMPERATURES, high_hot, 1.2) == pytest.approx(3e-3 - 5e-5 * 165)
    above = [1.2 + 5e-3 - 1e-5 * (t + 40) for t in TEMPERATURES]
    assert measure.worst_error(TEMPERATURES, above, 1.2) == pytest.approx(5e-3)


def test_error_sign_follows_the_side_of_the_target():
    volts = [1.2 + 2e-5 * (t - 27) for t in TEMPERATURES]
    assert measure.worst_error(TEMPERATURES, volts, 1.2) == pytest.approx(2e-5 * 98)
    assert measure.worst_error(TEMPERATURES, [2.4 - v for v in volts], 1.2) == pytest.approx(-2e-5 * 98)


def test_error_needs_the_whole_range():
    with pytest.raises(measure.MeasureError):
        measure.worst_error(TEMPERATURES[:-2], [1.2] * 32, 1.2)


def test_error_from_the_command_line_in_mv(tmp_path):
    table = write_table(tmp_path / "drift.txt", ["temperature", "vref"],
                        [(t, 1.2 + 1e-3 + 2e-5 * (t - 27)) for t in TEMPERATURES])
    code, out, _ = run("error", table, "--vector", "vref", "--target", "1.2")
    assert code == 0
    values = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(values["headline_mv"]) == pytest.approx(1 + 0.02 * 98, rel=1e-5)
    assert float(values["headline_mv_signed"]) == pytest.approx(1 + 0.02 * 98, rel=1e-5)


def test_error_without_target_fails(tmp_path):
    table = write_table(tmp_path / "drift.txt", ["temperature", "vref"], [(t, 1.2) for t in TEMPERATURES])
    code, _, _ = run("error", table, "--vector", "vref")
    assert code != 0


def test_error_of_a_garbled_table_fails(tmp_path):
    table = tmp_path / "drift.txt"
    table.write_text("temperature vref\n-40 1.2\n-35 x\n")
    code, _, err = run("error", table, "--vector", "vref", "--target", "1.2")
    assert code == 2 and "not a number" in err


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

def recovery(start, depth, tau, end, step=0.2e-9):
    times, volts = [], []
    count = int(end / step) + 1
    for index in range(count):
        time = index * step
        volts.append(1.2 if time < start else 1.2 - depth * math.exp(-(time - start) / tau))
        times.append(time)
    return times, volts


def test_settle_of_a_single_pole_recovery():
    times, volts = recovery(100e-9, 29e-3, 20e-9, 400e-9)
    figure = measure.settle_time(times, volts, 100e-9, 1e-3)
    assert figure == pytest.approx(20e-9 * math.log(29), rel=2e-3)


def test_settle_from_above_equals_settle_from_below():
    times, volts = recovery(100e-9, 29e-3, 20e-9, 400e-9)
    above = [2.4 - volt for volt in volts]
    assert measure.settle_time(times, above, 100e-9, 1e-3) == pytest.approx(measure.settle_time(times, volts, 100e-9, 1e-3))


def test_settle_takes_the_last_excursion_not_the_first():
    times, volts = recovery(100e-9, 29e-3, 20e-9, 600e-9)
    # A second, later disturbance at 300 ns must move the figure out to it
    second = [volt - (5e-3 * math.exp(-(time - 300e-9) / 10e-9) if time >= 300e-9 else 0) for time, volt in zip(times, volts)]
    figure = measure.settle_time(times, second, 100e-9, 1e-3)
    assert figure == pytest.approx(200e-9 + 10e-9 * math.log(5), rel=5e-3)


def test_settle_fails_when_nothing_moved():
    times = [index * 1e-9 for index in range(100)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, [1.2] * 100, 10e-9, 1e-3)


def test_settle_fails_when_still_moving_at_the_end():
    times = [index * 1e-9 for index in range(100)]
    volts = [1.2 + 1e-4 * index for index in range(100)]
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, volts, 10e-9, 1e-3, final=1.2)


def test_settle_percent_band_from_the_command_line(tmp_path):
    times, volts = recovery(10e-6, 0.6, 2e-6, 100e-6, step=20e-9)
    table = write_table(tmp_path / "startup.txt", ["time", "v(vref)"], zip(times, volts))
    code, out, _ = run("settle", table, "--start", "10e-6", "--percent", "1", "--scale", "1e6", "--name", "t_settle_us")
    assert code == 0
    assert out.startswith("t_settle_us = ")
    assert float(out.split(" = ")[1]) == pytest.approx(2 * math.log(0.6 / 0.012), rel=5e-3)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled_table.txt", "no_names_table.txt", "short_row_table.txt"])
def test_bad_tables_fail(case):
    code, out, err = run("drift", CASES / case)
    assert code == 2
    assert out == ""
    assert "error" in err


def test_missing_table_fails(tmp_path):
    code, out, _ = run("settle", tmp_path / "absent.txt", "--start", "0", "--band", "1e-3")
    assert code == 2 and out == ""


def test_missing_vector_fails(tmp_path):
    table = write_table(tmp_path / "drift.txt", ["temp-sweep", "v(vbg)"], [(t, 1.2) for t in TEMPERATURES])
    code, out, _ = run("drift", table)
    assert code == 2 and out == ""


# ----------------------------------------------------------------------------
# Tap errors
# ----------------------------------------------------------------------------

TAP_NAMES = ["v-sweep", "v(vref)", "v(vref2)", "v(vref4)", "v(vref8)", "v(vref16)", "v(vref32)"]


def tap_table(path, vref, errors_mv):
    row = [0.0, vref] + [vref / divisor + errors_mv.get(divisor, 0) * 1e-3 for divisor in (2, 4, 8, 16, 32)]
    return write_table(path, TAP_NAMES, [row])


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.strip().split("\n"))}


def test_taps_worst_is_the_largest_magnitude(tmp_path):
    code, out, _ = run("taps", tap_table(tmp_path / "a.txt", 1.2, {2: 0.4, 8: -0.7}))
    assert code == 0
    found = figures(out)
    assert found["err_vref2_mv"] == pytest.approx(0.4, abs=1e-6)
    assert found["err_vref8_mv"] == pytest.approx(-0.7, abs=1e-6)
    assert found["tap_err_mv"] == pytest.approx(0.7, abs=1e-6)


def test_taps_worst_in_the_other_order(tmp_path):
    code, out, _ = run("taps", tap_table(tmp_path / "b.txt", 1.2, {2: -0.7, 8: 0.4}))
    assert code == 0
    assert figures(out)["tap_err_mv"] == pytest.approx(0.7, abs=1e-6)


def test_taps_catch_a_tap_at_twice_its_fraction(tmp_path):
    row = [0.0, 1.2, 0.6, 0.3, 0.3, 0.075, 0.0375]
    code, out, _ = run("taps", write_table(tmp_path / "c.txt", TAP_NAMES, [row]))
    assert code == 0
    assert figures(out)["tap_err_mv"] == pytest.approx(150.0, rel=1e-6)


def test_taps_need_every_tap(tmp_path):
    table = write_table(tmp_path / "d.txt", TAP_NAMES[:-1], [[0.0, 1.2, 0.6, 0.3, 0.15, 0.075]])
    code, out, _ = run("taps", table)
    assert code == 2 and out == ""


def test_taps_need_one_operating_point(tmp_path):
    row = [0.0, 1.2, 0.6, 0.3, 0.15, 0.075, 0.0375]
    code, out, _ = run("taps", write_table(tmp_path / "e.txt", TAP_NAMES, [row, row]))
    assert code == 2 and out == ""


# ----------------------------------------------------------------------------
# Drift of two sweeps
# ----------------------------------------------------------------------------

def test_drift_pair_prints_both_drifts_and_their_difference(tmp_path):
    low = write_table(tmp_path / "low.txt", ["temperature", "vbg"],
                      [(t, 1.2 + 1e-4 * (t - 27)) for t in TEMPERATURES])
    high = write_table(tmp_path / "high.txt", ["temperature", "vbg"],
                       [(t, 1.2 + 4e-5 * (t - 27)) for t in TEMPERATURES])
    for first, second, names in ((low, high, "a,b"), (high, low, "b,a")):
        code, out, _ = run("drift-pair", first, second, "--vector", "vbg", "--names", names, "--difference", "d")
        assert code == 0
        figures = dict(line.split(" = ") for line in out.splitlines())
        assert float(figures["a"]) == pytest.approx(1e-4 / 1.2 * 1e6, rel=1e-5)
        assert float(figures["b"]) == pytest.approx(4e-5 / 1.2 * 1e6, rel=1e-5)
        assert float(figures["d"]) == pytest.approx(6e-5 / 1.2 * 1e6, rel=1e-5)


def test_drift_pair_needs_two_names(tmp_path):
    table = write_table(tmp_path / "t.txt", ["temperature", "vbg"], [(t, 1.2) for t in TEMPERATURES])
    code, _, _ = run("drift-pair", table, table, "--vector", "vbg", "--names", "a", "--difference", "d")
    assert code == 2


def test_drift_pair_fails_on_a_missing_second_table(tmp_path):
    table = write_table(tmp_path / "t.txt", ["temperature", "vbg"], [(t, 1.2) for t in TEMPERATURES])
    code, _, error = run("drift-pair", table, tmp_path / "none.txt", "--vector", "vbg", "--names", "a,b",
                         "--difference", "d")
    assert code == 2 and "none.txt" in error


# ----------------------------------------------------------------------------
# Trim code steps
# ----------------------------------------------------------------------------

def test_steps_of_an_even_ladder_are_one_lsb():
    codes = list(range(64))
    assert measure.code_steps_lsb(codes, [1.13 + 2.3e-3 * code for code in codes]) == pytest.approx((1, 1))


def test_steps_find_a_short_and_a_long_step_wherever_they_are():
    codes = list(range(64))
    volts = [1.13 + 2e-3 * code for code in codes]
    # code 32 comes 1 mV late: step 31 to 32 is 1.5 mean steps, 32 to 33 is 0.5
    volts[32] += 1e-3
    smallest, largest = measure.code_steps_lsb(codes, volts)
    assert smallest == pytest.approx(0.5, rel=1e-6) and largest == pytest.approx(1.5, rel=1e-6)
    volts = [1.13 + 2e-3 * code for code in codes]
    volts[5] -= 1e-3
    smallest, largest = measure.code_steps_lsb(codes, volts)
    assert smallest == pytest.approx(0.5, rel=1e-6) and largest == pytest.approx(1.5, rel=1e-6)


def test_a_falling_step_is_negative():
    codes = list(range(8))
    volts = [1.0 + 1e-3 * code for code in codes]
    volts[4], volts[5] = volts[5], volts[4]
    smallest, _ = measure.code_steps_lsb(codes, volts)
    assert smallest == pytest.approx(-1)


def test_steps_need_consecutive_codes():
    with pytest.raises(measure.MeasureError):
        measure.code_steps_lsb([0, 1, 3, 4], [1.0, 1.1, 1.2, 1.3])


def test_steps_command_prints_both_figures(tmp_path):
    table = write_table(tmp_path / "s.txt", ["code", "vbg"], [(code, 1.13 + 2e-3 * code) for code in range(64)])
    code, out, _ = run("steps", table, "--vector", "vbg")
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert code == 0 and float(figures["step_min_lsb"]) == pytest.approx(1)
    assert float(figures["step_max_lsb"]) == pytest.approx(1)


# ----------------------------------------------------------------------------
# Largest difference between two columns
# ----------------------------------------------------------------------------

def test_largest_difference_takes_the_worst_row_in_either_order():
    assert measure.largest_difference([1.0, 1.2, 1.1], [1.0, 1.1997, 1.1]) == pytest.approx(3e-4)
    assert measure.largest_difference([1.1, 1.0, 1.2], [1.1, 1.002, 1.2]) == pytest.approx(2e-3)
    assert measure.largest_difference([1.002, 1.0], [1.0, 1.0003]) == pytest.approx(2e-3)


def test_difference_command_scales_to_millivolts(tmp_path):
    table = write_table(tmp_path / "d.txt", ["decision", "strobe", "later"],
                        [(0, 1.2000, 1.2017), (1, 1.1800, 1.1795), (2, 1.19, 1.19)])
    code, out, _ = run("difference", table, "--vector", "strobe", "--against", "later", "--name", "settle_mv")
    assert code == 0 and float(out.split(" = ")[1]) == pytest.approx(1.7, rel=1e-6)


def test_difference_fails_on_a_missing_column(tmp_path):
    table = write_table(tmp_path / "d.txt", ["decision", "strobe"], [(0, 1.2), (1, 1.2)])
    code, _, _ = run("difference", table, "--vector", "strobe", "--against", "later", "--name", "settle_mv")
    assert code == 2


# ----------------------------------------------------------------------------
# Device headroom and current
# ----------------------------------------------------------------------------

SHOW = CASES / "show_core.txt"
NETLIST = CASES / "netlist_core.spice"


def devices(*choices):
    return run("devices", SHOW, NETLIST, "--cell", "bg_core", "--instance", "xcore", *choices)


def test_headroom_is_the_smallest_ratio_of_the_chosen_devices():
    figures = measure.device_figures(SHOW, NETLIST, "bg_core", "xcore", ["m3=pg:c3"], [], 1e6)
    assert figures == {"m3": pytest.approx(2.0)}


def test_headroom_picks_the_worst_in_either_order(tmp_path):
    swapped = tmp_path / "show.txt"
    text = SHOW.read_text().replace("0.30                  0.12", "0.12                  0.30")
    swapped.write_text(text)
    figures = measure.device_figures(swapped, NETLIST, "bg_core", "xcore", ["m3=pg:c3"], [], 1e6)
    assert figures == {"m3": pytest.approx(1.2)}


def test_headroom_takes_magnitudes_and_the_cascode_alone():
    figures = measure.device_figures(SHOW, NETLIST, "bg_core", "xcore", ["cascode=pc3:c3", "bias=pg:ibuf"], [], 1e6)
    assert figures == {"cascode": pytest.approx(5.0), "bias": pytest.approx(5.0)}


def test_current_sums_the_units_in_microamperes():
    code, out, _ = devices("--current", "mirror_ua=pg:c3", "--current", "ibuf_ua=PG:IBUF")
    assert code == 0
    assert out == "mirror_ua = 4\nibuf_ua = 4\n"


def test_devices_of_another_cell_or_instance_are_not_read():
    with pytest.raises(measure.MeasureError, match="no MOS device"):
        measure.device_figures(SHOW, NETLIST, "bg_core", "xcore", ["x=pg:vdd"], [], 1e6)
    with pytest.raises(measure.MeasureError, match="no whole name"):
        measure.device_figures(SHOW, NETLIST, "bg_core", "xbuf", ["m3=pg:c3"], [], 1e6)


def test_a_truncated_name_fails(tmp_path):
    cut = tmp_path / "show.txt"
    cut.write_text(SHOW.read_text().replace("m.xcore.x12.msky130_f", "m.xcore.x12"))
    code, out, err = run("devices", cut, NETLIST, "--cell", "bg_core", "--instance", "xcore", "--headroom", "m3=pg:c3")
    assert code == 2 and out == "" and "x12" in err


def test_a_garbled_show_fails(tmp_path):
    garbled = tmp_path / "show.txt"
    garbled.write_text(SHOW.read_text().replace("0.06", "nan?"))
    code, out, _ = run("devices", garbled, NETLIST, "--cell", "bg_core", "--instance", "xcore", "--headroom", "m3=pg:c3")
    assert code == 2 and out == ""
    short = tmp_path / "short.txt"
    short.write_text(SHOW.read_text().replace("0.40\n", "\n", 1))
    code, out, _ = run("devices", short, NETLIST, "--cell", "bg_core", "--instance", "xcore", "--headroom", "m3=pg:c3")
    assert code == 2 and out == ""


def test_missing_inputs_fail(tmp_path):
    code, out, _ = run("devices", tmp_path / "absent.txt", NETLIST, "--cell", "bg_core", "--instance", "xcore",
                       "--headroom", "m3=pg:c3")
    assert code == 2 and out == ""
    code, out, _ = run("devices", SHOW, NETLIST, "--cell", "absent_cell", "--instance", "xcore", "--headroom", "m3=pg:c3")
    assert code == 2 and out == ""
    code, out, _ = devices()
    assert code == 2 and out == ""
    code, out, _ = devices("--headroom", "m3=pg")
    assert code == 2 and out == ""
