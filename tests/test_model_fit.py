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
    "lsb": 0.00168, "lsb_tc": -3e-5, "buf_gain": 0.987, "buf_offset": 0.015, "buf_offset_tc": 7e-7,
    "line": 0.0,
}


def curves(parameters):
    """Transistor-like curves made by the model's own equations."""
    table = {}
    for code in model_fit.FIT_CODES:
        emitter = [model_fit.veb(t, parameters["vg0"], parameters["veb_nom"], parameters["eta"])
                   for t in TEMPERATURES]
        core = [model_fit.vbg(t, code, parameters) for t in TEMPERATURES]
        reference = [model_fit.vref(t, code, parameters) for t in TEMPERATURES]
        table[code] = {"v(xmacro.na)": emitter, "v(xmacro.vbg)": core, "v(vref)": reference}
        for k in model_fit.TAPS:
            table[code][f"v(vref{k})"] = [value / k for value in reference]
    return table


# ----------------------------------------------------------------------------
# Fits recover known parameters
# ----------------------------------------------------------------------------

def test_fit_recovers_known_parameters():
    fitted = model_fit.fit_parameters(curves(KNOWN))
    for name in ("vg0", "veb_nom", "eta", "a", "b", "lsb", "buf_gain", "buf_offset"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-9), name
    for name in ("a_tc", "lsb_tc", "buf_offset_tc"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-12), name
    for k in model_fit.TAPS:
        assert fitted[f"tap_err{k}"] == pytest.approx(0.0, abs=1e-12)


def test_fit_tells_a_factor_of_two_and_a_sign():
    doubled = dict(KNOWN, lsb=2 * KNOWN["lsb"])
    assert model_fit.fit_parameters(curves(doubled))["lsb"] == pytest.approx(2 * KNOWN["lsb"], rel=1e-6)
    negative = dict(KNOWN, buf_offset_tc=-KNOWN["buf_offset_tc"])
    assert model_fit.fit_parameters(curves(negative))["buf_offset_tc"] < 0


def test_model_equations_give_a_bandgap():
    fitted = model_fit.fit_parameters(curves(KNOWN))
    level = model_fit.vref(27.0, 32, fitted)
    assert 1.0 < level < 1.4
    assert model_fit.vref(27.0, 63, fitted) > model_fit.vref(27.0, 0, fitted)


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
