# ----------------------------------------------------------------------------
# test_decompose.py  Known-answer tests of the slope decomposition
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import decompose  # noqa: E402

NETLIST = """\
.subckt core A B VSS
XR1_1  A   N1  VSS  sky130_fd_pr__res_high_po_0p35 l=6   $ first unit
XR4_1  N1  B   VSS  pair
XQ1    VSS VSS A    sky130_fd_pr__pnp_05v5_W3p40L3p40
XC1    A   VSS      sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends core

.subckt pair TOP BOTTOM VSS
XA     TOP MID VSS  unit
XB     MID BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=6
.ends pair

.subckt unit TOP BOTTOM VSS
XR     TOP BOTTOM VSS sky130_fd_pr__res_high_po_0p35 l=6
.ends unit
"""


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split() and line.split()[0] == name]


# ----------------------------------------------------------------------------
# Netlist copies
# ----------------------------------------------------------------------------

def test_kit_device_gets_the_quiet_mult_and_keeps_its_comment():
    text = decompose.quiet_cell(NETLIST, [r"XR1_.*"])
    line = lines_of(text, "XR1_1")[0]
    assert "mult=1e6" in line
    assert line.rstrip().endswith("$ first unit")
    assert "mult" not in lines_of(text, "XQ1")[0]


def test_capacitor_is_matched_but_left_alone():
    text = decompose.quiet_cell(NETLIST, [r"XC1"])
    assert "mult" not in lines_of(text, "XC1")[0]


def test_own_subcircuit_gets_a_quiet_copy_through_every_level():
    text = decompose.quiet_cell(NETLIST, [r"XR4_.*"])
    assert lines_of(text, "XR4_1")[0].split()[4] == "pair_quiet"
    assert ".subckt pair_quiet TOP BOTTOM VSS" in text
    assert ".subckt unit_quiet TOP BOTTOM VSS" in text
    # The original subcircuits stay drawn for their other instances
    original = text[text.index(".subckt pair "):text.index(".ends pair\n")]
    assert "mult" not in original
    quiet_unit = text[text.index(".subckt unit_quiet"):text.index(".ends unit_quiet")]
    assert "mult=1e6" in quiet_unit


def test_a_pattern_that_matches_nothing_fails():
    with pytest.raises(decompose.DecomposeError):
        decompose.quiet_cell(NETLIST, [r"XR9_.*"])


def test_a_subcircuit_without_its_end_fails():
    broken = NETLIST.replace(".ends unit\n", "")
    with pytest.raises(decompose.DecomposeError):
        decompose.quiet_cell(broken, [r"XR4_.*"])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_sigma_of_a_known_set():
    assert decompose.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))


def test_sigma_needs_two_samples():
    with pytest.raises(decompose.DecomposeError):
        decompose.sigma([3.0])


def test_own_part_is_the_sample_by_sample_difference():
    every = [10.0, -10.0, 4.0, -4.0]
    # Group a carries +-2 of each sample, group b +-6
    quiet = {"a": [8.0, -8.0, 2.0, -2.0], "b": [4.0, -4.0, -2.0, 2.0]}
    rows = decompose.shares(every, quiet)
    assert [row[0] for row in rows] == ["b", "a"]
    assert rows[0][2] == pytest.approx(decompose.sigma([6.0, -6.0, 6.0, -6.0]))
    assert rows[1][2] == pytest.approx(decompose.sigma([2.0, -2.0, 2.0, -2.0]))
    assert rows[1][1] == pytest.approx(decompose.sigma(quiet["a"]))


def test_order_of_the_groups_does_not_change_the_ranking():
    every = [10.0, -10.0, 4.0, -4.0]
    forward = {"a": [8.0, -8.0, 2.0, -2.0], "b": [4.0, -4.0, -2.0, 2.0]}
    backward = dict(reversed(list(forward.items())))
    assert decompose.shares(every, forward) == decompose.shares(every, backward)


def test_a_short_run_fails():
    with pytest.raises(decompose.DecomposeError):
        decompose.shares([1.0, 2.0, 3.0], {"a": [1.0, 2.0]})


def write_sample(folder, number, text):
    run = folder / f"tt_sample_{number}"
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_slopes_are_read_in_sample_order(tmp_path):
    write_sample(tmp_path, 10010, "slope_ppm = 3.5\n")
    write_sample(tmp_path, 10002, "slope_ppm = -1.25\n")
    assert decompose.read_slopes(tmp_path, 2) == [-1.25, 3.5]


def test_a_missing_sample_fails(tmp_path):
    write_sample(tmp_path, 10001, "slope_ppm = 1\n")
    with pytest.raises(decompose.DecomposeError):
        decompose.read_slopes(tmp_path, 2)


def test_a_garbled_log_fails(tmp_path):
    write_sample(tmp_path, 10001, "slope_ppm = 1\n")
    write_sample(tmp_path, 10002, "measure.py: error: no data rows\n")
    with pytest.raises(decompose.DecomposeError):
        decompose.read_slopes(tmp_path, 2)
