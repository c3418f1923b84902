# ----------------------------------------------------------------------------
# test_yield_run.py  Known-answer tests of the yield figures
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import yield_run  # noqa: E402
from model_fit import ModelError, TEMPERATURES  # noqa: E402

FLAT = [1.2] * len(TEMPERATURES)


def bowed(peak):
    """A curve that reaches 1.200 V + peak at 35 C and 1.200 V at both ends."""
    return [1.2 + peak * (1 - ((t - 42.5) / 82.5) ** 2) for t in TEMPERATURES]


# ----------------------------------------------------------------------------
# Judging trimmed instances
# ----------------------------------------------------------------------------

def test_yield_known_answer():
    shifted = [v + 0.005 for v in FLAT]
    results = [(False, 1.2, FLAT), (False, 1.2050, shifted), (True, 1.2, FLAT), (False, 1.2, bowed(0.003))]
    yield_pct, headline_pct = yield_run.judge(results, TEMPERATURES)
    assert yield_pct == pytest.approx(50.0)
    assert headline_pct == pytest.approx(50.0)


def test_drift_over_limit_fails_in_both_orders():
    steep = [1.2 + 0.0002 * (t - 27) for t in TEMPERATURES]
    assert yield_run.box_drift_ppm(TEMPERATURES, steep) == pytest.approx(166.7, rel=1e-3)
    for results in ([(False, 1.2, FLAT), (False, 1.2, steep)], [(False, 1.2, steep), (False, 1.2, FLAT)]):
        assert yield_run.judge(results, TEMPERATURES)[0] == pytest.approx(50.0)


def test_headline_takes_the_larger_side():
    low = [1.2 - 0.005 if t == 125 else 1.2 for t in TEMPERATURES]
    high = [1.2 + 0.005 if t == -40 else 1.2 for t in TEMPERATURES]
    assert yield_run.judge([(False, 1.2, low), (False, 1.2, high)], TEMPERATURES)[1] == 0.0


def test_no_results_fail():
    with pytest.raises(ModelError):
        yield_run.judge([], TEMPERATURES)


# ----------------------------------------------------------------------------
# Drawing instances
# ----------------------------------------------------------------------------

def test_instances_keep_mean_and_spread():
    samples = [{"x": value, "y": 2 * value} for value in (-1.0, 0.0, 1.0, 2.0, -2.0)]
    instances = yield_run.draw_instances(samples, 20000, 11)
    xs = [i["x"] for i in instances]
    mean = sum(xs) / len(xs)
    sigma = (sum((x - mean) ** 2 for x in xs) / len(xs)) ** 0.5
    assert mean == pytest.approx(0.0, abs=0.05)
    assert sigma == pytest.approx(2.5 ** 0.5, rel=0.03)
    assert all(i["y"] == pytest.approx(2 * i["x"]) for i in instances[:50])


def test_instances_repeat_with_the_seed():
    samples = [{"x": value} for value in (1.0, 2.0, 4.0)]
    assert yield_run.draw_instances(samples, 5, 3) == yield_run.draw_instances(samples, 5, 3)


def test_too_few_samples_fail():
    with pytest.raises(ModelError):
        yield_run.draw_instances([{"x": 1.0}, {"x": 2.0}], 10, 1)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_trims_garbled_and_short(tmp_path):
    path = tmp_path / "trims.txt"
    values = " ".join(["1.2"] * len(TEMPERATURES))
    path.write_text(f"24 0 1.2001 {values}\n")
    assert yield_run.read_trims(path, 1, TEMPERATURES)[0][1] == pytest.approx(1.2001)
    with pytest.raises(ModelError):
        yield_run.read_trims(path, 2, TEMPERATURES)
    path.write_text(f"24 0 1.2OO1 {values}\n")
    with pytest.raises(ModelError):
        yield_run.read_trims(path, 1, TEMPERATURES)
    with pytest.raises(ModelError):
        yield_run.read_trims(tmp_path / "absent.txt", 1, TEMPERATURES)


def test_header_without_mismatch_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n")
    with pytest.raises(ModelError):
        yield_run.sample_header(header, 5, tmp_path)
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 reltol=1e-4\n")
    text = Path(yield_run.sample_header(header, 5, tmp_path)).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=5 reltol=1e-4" in text


def test_missing_offset_fails(tmp_path):
    with pytest.raises(ModelError):
        yield_run.read_offset(tmp_path)
    (tmp_path / "offset.txt").write_text("offset_v = -0.0004\n")
    assert yield_run.read_offset(tmp_path) == pytest.approx(-0.0004)


# ----------------------------------------------------------------------------
# Rank of the samples' covariance
# ----------------------------------------------------------------------------

def test_rank_of_independent_terms():
    samples = [{"x": x, "y": y, "z": x * y} for x, y in ((0, 1), (1, 0), (2, 3), (-1, 2), (3, -2))]
    assert yield_run.covariance_rank(samples, ["x", "y", "z"]) == 3
    assert yield_run.check_rank(samples, ["x", "y", "z"]) == 3


def test_rank_short_of_the_terms_fails():
    combined = [{"x": x, "y": y, "z": 2 * x - 1e3 * y} for x, y in ((0, 1), (1, 0), (2, 3), (-1, 2), (3, -2))]
    assert yield_run.covariance_rank(combined, ["x", "y", "z"]) == 2
    with pytest.raises(ModelError, match="rank 2"):
        yield_run.check_rank(combined, ["x", "y", "z"])


def test_rank_of_few_samples_is_one_less():
    samples = [{"a": float(k), "b": float(k * k), "c": float(k ** 3)} for k in (1, 2, 5)]
    assert yield_run.covariance_rank(samples, ["a", "b", "c"]) == 2
    with pytest.raises(ModelError):
        yield_run.check_rank(samples, ["a", "b", "c"])


def test_term_without_spread_counts_nothing():
    samples = [{"x": x, "y": 0.5} for x in (1.0, 2.0, 4.0)]
    assert yield_run.covariance_rank(samples, ["x", "y"]) == 1
    with pytest.raises(ModelError):
        yield_run.check_rank(samples, ["x", "y"])


def test_drawn_terms_fit_the_samples():
    assert yield_run.SAMPLES > len(yield_run.DRAWN)


# ----------------------------------------------------------------------------
# Reading a sample's settled levels
# ----------------------------------------------------------------------------

def write_sample(folder, rows, names="temperature vref_uv vbg_uv na_uv"):
    lines = [names] + [" ".join(str(v) for v in row) for row in rows]
    (folder / "sample.txt").write_text("\n".join(lines) + "\n")


def test_sample_levels_in_volts(tmp_path):
    rows = [(t, -1500, 2500, 650000 - 2000 * i) for i, t in enumerate(yield_run.SAMPLE_TEMPERATURES)]
    write_sample(tmp_path, rows)
    temperatures, table = yield_run.read_sample(str(tmp_path))
    assert temperatures == list(yield_run.SAMPLE_TEMPERATURES)
    assert table["v(vref)"][0] == pytest.approx(1.1985, abs=1e-9)
    assert table["v(xmacro.vbg)"][0] == pytest.approx(1.2025, abs=1e-9)
    assert table["v(xmacro.na)"][0] == pytest.approx(0.650, abs=1e-9)
    assert table["v(xmacro.na)"][-1] == pytest.approx(0.640, abs=1e-9)


def test_sample_missing_column_fails(tmp_path):
    rows = [(t, 0, 0) for t in yield_run.SAMPLE_TEMPERATURES]
    write_sample(tmp_path, rows, "temperature vref_uv vbg_uv")
    with pytest.raises(ModelError):
        yield_run.read_sample(str(tmp_path))


def test_sample_short_or_garbled_fails(tmp_path):
    rows = [(t, 0, 0, 650000) for t in yield_run.SAMPLE_TEMPERATURES[:-1]]
    write_sample(tmp_path, rows)
    with pytest.raises(ModelError):
        yield_run.read_sample(str(tmp_path))
    rows = [(t, "nan", 0, 650000) for t in yield_run.SAMPLE_TEMPERATURES]
    write_sample(tmp_path, rows)
    with pytest.raises(ModelError):
        yield_run.read_sample(str(tmp_path))


def test_sample_missing_file_fails(tmp_path):
    with pytest.raises(ModelError):
        yield_run.read_sample(str(tmp_path))
