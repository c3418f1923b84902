# ----------------------------------------------------------------------------
# test_core_area.py  Known-answer tests of the area ratio
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import core_area  # noqa: E402

CELL = ROOT / "tests" / "cases" / "area_cell.spice"
# Two leaves of 1.41 x 10 and 2 x 3, a pnp of 6.44 a side and a 10 x 5 capacitor
DEVICES = 2 * (14.1 + 6.0) + 6.44 ** 2 + 50.0


def write_gds(path, cell, width, height):
    import klayout.db
    layout = klayout.db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell(cell)
    top.shapes(layout.layer(68, 20)).insert(klayout.db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def run(*arguments):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "core_area.py"), *map(str, arguments)],
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_device_area_of_a_nested_cell():
    assert core_area.cell_area(core_area.read_subcircuits([CELL]), "top") == pytest.approx(DEVICES)


def test_ratio_of_a_known_box(tmp_path):
    gds = write_gds(tmp_path / "top.gds", "top", 20.0, 30.0)
    code, out, _ = run(gds, CELL, "--cell", "top")
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["device_area_um2"]) == pytest.approx(DEVICES, rel=1e-5)
    assert float(figures["layout_area_um2"]) == pytest.approx(600.0, rel=1e-5)
    assert float(figures["area_ratio"]) == pytest.approx(600.0 / DEVICES, rel=1e-5)


def test_an_unknown_device_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(CELL.read_text().replace("pnp_05v5_W3p40L3p40", "pnp_05v5_W0p68L0p68"))
    with pytest.raises(core_area.AreaError, match="no area"):
        core_area.cell_area(core_area.read_subcircuits([netlist]), "top")


def test_a_device_without_its_length_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(CELL.read_text().replace("l=10", ""))
    code, out, err = run(write_gds(tmp_path / "top.gds", "top", 1, 1), netlist, "--cell", "top")
    assert code == 2 and out == "" and "no positive l" in err


def test_missing_inputs_fail(tmp_path):
    gds = write_gds(tmp_path / "top.gds", "top", 1, 1)
    for arguments in ([tmp_path / "absent.gds", CELL], [gds, tmp_path / "absent.spice"]):
        code, out, _ = run(*arguments, "--cell", "top")
        assert code == 2 and out == ""
    code, out, _ = run(write_gds(tmp_path / "other.gds", "other", 1, 1), CELL, "--cell", "top")
    assert code == 2 and out == ""
    code, out, _ = run(gds, CELL, "--cell", "absent")
    assert code == 2 and out == ""


def test_spice_numbers_keep_their_scale():
    assert core_area.spice_number("2.17844k") == pytest.approx(2178.44)
    assert core_area.spice_number("3meg") == pytest.approx(3e6)
    assert core_area.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert core_area.spice_number("40") == 40.0
    with pytest.raises(core_area.AreaError):
        core_area.spice_number("w40")


def test_a_subcircuit_without_its_ends_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(CELL.read_text().replace(".ends top", ""))
    with pytest.raises(core_area.AreaError, match="no .ends"):
        core_area.read_subcircuits([netlist])
