# ----------------------------------------------------------------------------
# test_flow_report.py  Known-answer tests of the flow figures
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases"


def arguments(route="flow_route.json", final="flow_final.json", slow="flow_sta_slow.txt", fast="flow_sta_fast.txt"):
    return ["--route", str(CASES / route), "--final", str(CASES / final),
            "--slow", str(CASES / slow), "--fast", str(CASES / fast)]


def printed(capsys, **files):
    assert flow_report.main(arguments(**files)) == 0
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines)


def failure(capsys, **files):
    assert flow_report.main(arguments(**files)) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_reports_of_a_routed_run(capsys):
    assert printed(capsys) == {
        "route_violations": "0",
        "setup_slack_ns": "4892.3668",
        "hold_slack_ns": "0.2324",
        "cell_count": "345",
        "area_um2": "2671.3",
    }


def test_route_and_antenna_violations_add():
    result = flow_report.figures(CASES / "flow_route_dirty.json", CASES / "flow_final.json",
                                 {"slow": CASES / "flow_sta_slow.txt"})
    assert result["route_violations"] == 4


# ----------------------------------------------------------------------------
# Worst of two corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [
    ("flow_sta_worse.txt", "flow_sta_better.txt"),
    ("flow_sta_better.txt", "flow_sta_worse.txt"),
])
def test_worst_corner_in_either_order(capsys, slow, fast):
    figures = printed(capsys, slow=slow, fast=fast)
    assert figures["setup_slack_ns"] == "12.5000"
    assert figures["hold_slack_ns"] == "0.1500"


def test_setup_and_hold_taken_from_different_corners(capsys):
    figures = printed(capsys, slow="flow_sta_fast.txt", fast="flow_sta_slow.txt")
    assert figures["setup_slack_ns"] == "4892.3668"
    assert figures["hold_slack_ns"] == "0.2324"


def test_negative_slack_stays_negative(capsys):
    figures = printed(capsys, slow="flow_sta_better.txt", fast="flow_sta_negative.txt")
    assert figures["setup_slack_ns"] == "-0.5120"
    assert figures["hold_slack_ns"] == "-0.0230"


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_report_fails(capsys):
    assert "sta_missing.txt" in failure(capsys, fast="flow_sta_missing.txt")


def test_garbled_line_fails(capsys):
    assert "line 2" in failure(capsys, slow="flow_sta_garbled.txt")


def test_absent_hold_line_fails(capsys):
    assert "hold_slack" in failure(capsys, fast="flow_sta_no_hold.txt")


def test_absent_route_metric_fails(capsys):
    assert "drc_errors" in failure(capsys, route="flow_route_no_drc.json")


def test_failed_flow_fails(capsys):
    assert "errors" in failure(capsys, final="flow_final_failed.json")


def test_exit_code_and_message_from_the_command():
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_report.py"),
                           *arguments(slow="flow_sta_garbled.txt")], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "flow_report:" in done.stderr
