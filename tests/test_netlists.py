# ----------------------------------------------------------------------------
# test_netlists.py  The committed netlists are what their scripts type out
# ----------------------------------------------------------------------------
import pathlib
import subprocess
import sys

import pytest

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"
SCRIPTS = ["bg_core", "bg_trim", "ref_decap", "tap_divider"]


@pytest.mark.parametrize("name", SCRIPTS)
def test_committed_netlist_matches_script(name, tmp_path):
    target = tmp_path / f"{name}.spice"
    subprocess.run([sys.executable, str(CELLS / f"{name}.py"), str(target)], check=True)
    assert target.read_text() == (CELLS / f"{name}.spice").read_text()


def test_changed_netlist_is_seen(tmp_path):
    # A netlist edited by hand must not pass as the script's output.
    target = tmp_path / "bg_trim.spice"
    subprocess.run([sys.executable, str(CELLS / "bg_trim.py"), str(target)], check=True)
    edited = target.read_text().replace("w=256 ", "w=128 ", 1)
    assert edited != (CELLS / "bg_trim.spice").read_text()
