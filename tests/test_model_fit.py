# ----------------------------------------------------------------------------
# test_model_fit.py  Known-answer tests of the model's parameter fit
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model_fit  # noqa: E402

CASES = ROOT / "tests" / "cases"
TEMPERATURES = model_fit.TEMPERATURES

KNOWN = {
    "vg0": 1.12, "veb_nom": 0.70, "eta": 4.5, "a": 0.97, "a_tc": -4e-5, "b": 21.0,
    "lsb": 0.00168, "lsb_tc": -3e-5, "buf_gain": 0.987, "buf_curv": 0.013, "buf_offset": 0.015,
    "buf_offset_tc": 7e-7, "line": 0.0,
    "curv_weight": 3.9, "curv_step": 0.073, "curv_re": 0.17, "curv_level": -1.75,
}
CURV = 1


def curves(parameters, curv=CURV):
    """Transistor-like curves made by the model's own equations."""
    table = {}
    for code in model_fit.FIT_CODES:
        emitter = [model_fit.veb(t, parameters["vg0"], parameters["veb_nom"], parameters["eta"])
                   for t in TEMPERATURES]
        core = [model_fit.vbg(t, code, parameters, curv) for t in TEMPERATURES]
        reference = [model_fit.vref(t, code, parameters, curv) for t in TEMPERATURES]
        table[code] = {"v(xmacro.na)": emitter, "v(xmacro.vbg)": core, "v(vref)": reference}
        for k in model_fit.TAPS:
            table[code][f"v(vref{k})"] = [value / k for value in reference]
    return table


def steps(parameters):
    """VBG and VREF at code 32 for each CURV code, as curv.txt gives them."""
    keys = [(c, t) for c in model_fit.CURV_CODES for t in model_fit.STEP_TEMPERATURES]
    return ({k: model_fit.vbg(k[1], 32, parameters, k[0]) for k in keys},
            {k: model_fit.vref(k[1], 32, parameters, k[0]) for k in keys})


def fit(parameters, curv=CURV):
    return model_fit.fit_parameters(curves(parameters, curv), *steps(parameters), curv)


# ----------------------------------------------------------------------------
# Fits recover known parameters
# ----------------------------------------------------------------------------

def test_fit_recovers_known_parameters():
    fitted = fit(KNOWN)
    for name in ("vg0", "veb_nom", "eta", "a", "b", "lsb", "buf_gain", "buf_offset"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-9), name
    for name in ("a_tc", "lsb_tc", "buf_offset_tc", "buf_curv"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-12), name
    for name in ("curv_weight", "curv_step", "curv_re", "curv_level"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-5), name
    for k in model_fit.TAPS:
        assert fitted[f"tap_err{k}"] == pytest.approx(0.0, abs=1e-12)


def test_fit_tells_a_factor_of_two_and_a_sign():
    doubled = dict(KNOWN, lsb=2 * KNOWN["lsb"])
    assert fit(doubled)["lsb"] == pytest.approx(2 * KNOWN["lsb"], rel=1e-6)
    negative = dict(KNOWN, buf_offset_tc=-KNOWN["buf_offset_tc"])
    assert fit(negative)["buf_offset_tc"] < 0


def test_model_equations_give_a_bandgap():
    fitted = fit(KNOWN)
    level = model_fit.vref(27.0, 32, fitted, CURV)
    assert 1.0 < level < 1.4
    assert model_fit.vref(27.0, 63, fitted, CURV) > model_fit.vref(27.0, 0, fitted, CURV)


# ----------------------------------------------------------------------------
# Curvature terms
# ----------------------------------------------------------------------------

def test_curvature_fit_tells_a_factor_of_two_and_a_sign():
    for name, factor in (("curv_weight", 2.0), ("curv_step", 2.0), ("curv_re", 2.0), ("curv_level", -1.0),
                         ("curv_weight", -1.0), ("curv_step", -1.0)):
        changed = dict(KNOWN, **{name: factor * KNOWN[name]})
        fitted = model_fit.fit_curvature(steps(changed)[0], CURV)
        assert fitted[name] == pytest.approx(factor * KNOWN[name], rel=1e-4), (name, factor)


def test_curvature_fit_at_another_production_code():
    fitted = model_fit.fit_curvature(steps(KNOWN)[0], 3)
    assert fitted["curv_step"] == pytest.approx(KNOWN["curv_step"], rel=1e-5)
    assert fitted["curv_level"] == pytest.approx(KNOWN["curv_level"], rel=1e-5)


def test_curvature_known_answer():
    # One unit of weight, level -1 and no re: VT (ln(T/T0) - 1) at CURV 0,
    # zero at 27 C less VT0 and flat there
    unit = {"curv_weight": 1.0, "curv_step": 0.1, "curv_re": 0.0, "curv_level": -1.0}
    at27 = model_fit.curvature(27.0, 0, unit)
    assert at27 == pytest.approx(-model_fit.thermal_voltage(27.0), rel=1e-9)
    assert model_fit.curvature(27.1, 0, unit) == pytest.approx(at27, abs=1e-8)
    assert model_fit.curvature(27.0, 2, unit) == pytest.approx(at27 / 0.8, rel=1e-9)


def test_curvature_steps_missing_point_fails():
    partial, _ = steps(KNOWN)
    del partial[(2, 125)]
    with pytest.raises(model_fit.ModelError):
        model_fit.fit_curvature(partial, CURV)


def test_curvature_steps_without_correction_fail():
    flat = {(c, t): 1.2 for c in model_fit.CURV_CODES for t in model_fit.STEP_TEMPERATURES}
    with pytest.raises(model_fit.ModelError):
        model_fit.fit_curvature(flat, CURV)


def test_curvature_table_garbled_and_short(tmp_path):
    path = tmp_path / "curv.txt"
    rows = [f"{c} {t} 1000 -5000" for c in model_fit.CURV_CODES for t in model_fit.STEP_TEMPERATURES]
    path.write_text("curv temp vbg_uv vref_uv\n" + "\n".join(rows) + "\n")
    core, reference = model_fit.curvature_steps(tmp_path)
    assert core[(3, 125)] == pytest.approx(1.201) and reference[(0, -40)] == pytest.approx(1.195)
    path.write_text("curv temp vbg_uv vref_uv\n" + "\n".join(rows[:-1]) + "\n")
    with pytest.raises(model_fit.ModelError):
        model_fit.curvature_steps(tmp_path)
    path.write_text("curv temp vbg_uv vref_uv\n" + "\n".join(rows[:-1] + ["3 125 1OOO -5000"]) + "\n")
    with pytest.raises(model_fit.ModelError):
        model_fit.curvature_steps(tmp_path)
    path.write_text("curv temp vbg_uv vref_uv\n" + "\n".join(rows[:-1] + ["3 125 -600000 -5000"]) + "\n")
    with pytest.raises(model_fit.ModelError):
        model_fit.curvature_steps(tmp_path)


def test_production_code_is_read_once(tmp_path):
    (tmp_path / "benches").mkdir()
    include = tmp_path / "benches" / "curv.inc"
    include.write_text("* curv.inc\n.param curv = 2\nvcurv0 curvsrc0 0 {vdd * curv}\n")
    assert model_fit.production_curv(tmp_path) == 2
    for text in ("* no code\n", ".param curv = 4\n", ".param curv = one\n", ".param curv=1\n.param curv=2\n"):
        include.write_text(text)
        with pytest.raises(model_fit.ModelError):
            model_fit.production_curv(tmp_path)
    with pytest.raises(model_fit.ModelError):
        model_fit.production_curv(tmp_path / "absent")


def test_project_production_code():
    assert model_fit.production_curv(ROOT) in model_fit.CURV_CODES


def test_checked_code_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CURV", raising=False)
    assert model_fit.checked_curv(1) == 1
    monkeypatch.setenv("SIGNOFF_CURV", "3.0")
    assert model_fit.checked_curv(1) == 3
    for text in ("4", "1.5", "two"):
        monkeypatch.setenv("SIGNOFF_CURV", text)
        with pytest.raises(model_fit.ModelError):
            model_fit.checked_curv(1)


def test_too_few_points_fail():
    with pytest.raises(model_fit.ModelError):
        model_fit.least_squares([[1.0, 2.0]], [1.0])


# ----------------------------------------------------------------------------
# Worst difference, in both orders
# ----------------------------------------------------------------------------

def test_worst_difference_in_both_orders():
    model = {(10, -40): 1.2000, (10, 125): 1.2050}
    transistors = {(10, -40): 1.2003, (10, 125): 1.2040}
    error, key = model_fit.worst_difference(model, transistors)
    assert error == pytest.approx(0.0010) and key == (10, 125)
    model = {(10, -40): 1.2010, (10, 125): 1.2040}
    error, key = model_fit.worst_difference(model, transistors)
    assert error == pytest.approx(0.0007) and key == (10, -40)


def test_unequal_points_fail():
    with pytest.raises(model_fit.ModelError):
        model_fit.worst_difference({(10, 27): 1.2}, {(25, 27): 1.2})


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(model_fit.ModelError):
        model_fit.read_columns(tmp_path / "absent.txt", ["v(vref)"])


def test_garbled_table_fails():
    with pytest.raises(model_fit.ModelError):
        model_fit.read_columns(CASES / "garbled_table.txt", ["temp-sweep", "v(vref)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "code32.txt"
    path.write_text("temp-sweep v(vref)\n-40 1.2\n125 1.2\n")
    with pytest.raises(model_fit.ModelError):
        model_fit.read_columns(path, ["temp-sweep", "v(xmacro.vbg)"])


def test_line_slope_known_answer_and_garbled(tmp_path):
    path = tmp_path / "line.txt"
    path.write_text("1.98 200 15000\n1.62 20 15000\n")
    assert model_fit.line_slope(tmp_path) == pytest.approx(0.00018 / 0.36)
    path.write_text("1.62 20 15000\n1.98 nonsense 15000\n")
    with pytest.raises(model_fit.ModelError):
        model_fit.line_slope(tmp_path)


def test_line_off_working_point_fails(tmp_path):
    (tmp_path / "line.txt").write_text("1.62 -1100000 -1150000\n1.98 200 15000\n")
    with pytest.raises(model_fit.ModelError):
        model_fit.line_slope(tmp_path)


# ----------------------------------------------------------------------------
# Working point of a sweep
# ----------------------------------------------------------------------------

def test_smooth_curve_passes():
    model_fit.check_working_point("tt", [-40, -25, -10], [1.2150, 1.2162, 1.2171])


def test_jump_fails_in_both_directions():
    with pytest.raises(model_fit.ModelError):
        model_fit.check_working_point("tt", [-40, -25, -10], [1.2423, 1.1780, 1.1772])
    with pytest.raises(model_fit.ModelError):
        model_fit.check_working_point("tt", [-40, -25, -10], [1.1772, 1.1780, 1.2423])


def test_point_off_the_range_fails():
    with pytest.raises(model_fit.ModelError):
        model_fit.check_working_point("tt", [-40, -25], [1.09, 1.0905])


def test_window_follows_the_code():
    assert model_fit.window_shift(32) == 0.0
    assert model_fit.window_shift(63) == pytest.approx(31 * model_fit.WINDOW_STEP)
    assert model_fit.window_shift(0) == pytest.approx(-32 * model_fit.WINDOW_STEP)


def test_window_follows_the_curv_code():
    model_fit.check_working_point("ss_cold", [-40, -25], [1.0999, 1.1002], shift=-0.035)
    with pytest.raises(model_fit.ModelError):
        model_fit.check_working_point("ss_cold", [-40, -25], [1.0999, 1.1002], shift=0.035)


def test_settled_table_known_answer(tmp_path):
    path = tmp_path / "code32.txt"
    names = " ".join(f"{name}_uv" for name, _, _ in model_fit.SWEEP_NODES)
    rows = [f"{t} 1500 -2500 650000 600100 300050 150025 75012 37506" for t in model_fit.TEMPERATURES]
    path.write_text(f"temperature {names}\n" + "\n".join(rows) + "\n")
    table = model_fit.read_settled(path, model_fit.SWEEP_NODES, model_fit.TEMPERATURES)
    assert table["temp-sweep"][0] == -40
    assert table["v(vref)"][0] == pytest.approx(1.2015, abs=1e-9)
    assert table["v(xmacro.vbg)"][-1] == pytest.approx(1.1975, abs=1e-9)
    assert table["v(xmacro.na)"][3] == pytest.approx(0.650, abs=1e-9)
    assert table["v(vref2)"][0] == pytest.approx(0.6001, abs=1e-9)
    assert table["v(vref32)"][0] == pytest.approx(0.037506, abs=1e-9)


def test_settled_table_wrong_temperatures_fail(tmp_path):
    path = tmp_path / "code32.txt"
    names = " ".join(f"{name}_uv" for name, _, _ in model_fit.SWEEP_NODES)
    rows = [f"{t} 0 0 650000 600000 300000 150000 75000 37500" for t in model_fit.TEMPERATURES[1:]]
    path.write_text(f"temperature {names}\n" + "\n".join(rows) + "\n")
    with pytest.raises(model_fit.ModelError):
        model_fit.read_settled(path, model_fit.SWEEP_NODES, model_fit.TEMPERATURES)
