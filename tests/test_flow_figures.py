"""Tests of the route and slack figures of the control logic flow"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_figures  # noqa: E402

SETUP = (CASES / "flow_setup.rpt").read_text()
HOLD = (CASES / "flow_hold.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def run(tmp_path, route=ROUTE, setup=SETUP, hold=HOLD):
    files = []
    for name, text in (("route.json", route), ("setup.rpt", setup), ("hold.rpt", hold)):
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        files.append(str(path))
    return subprocess.run([sys.executable, str(ROOT / "scripts/flow_figures.py"), "--route", files[0],
                           "--setup", files[1], "--hold", files[2]], capture_output=True, text=True)


def test_route_counts_drc_and_antenna():
    assert flow_figures.route_violations(ROUTE) == 5


def test_worst_setup_path_last():
    assert flow_figures.worst_slack(SETUP, "max") == pytest.approx(3.8619)


def test_worst_hold_path_first():
    assert flow_figures.worst_slack(HOLD, "min") == pytest.approx(4.4369)


def test_violated_path_is_negative():
    text = SETUP.replace("3.8619   slack (MET)", "-0.2500   slack (VIOLATED)")
    text = text.replace("worst slack max 3.8619", "worst slack max -0.2500")
    assert flow_figures.worst_slack(text, "max") == pytest.approx(-0.25)


def test_time_unit_scales():
    text = SETUP.replace("time_unit_ns 1", "time_unit_ns 0.001")
    assert flow_figures.worst_slack(text, "max") == pytest.approx(3.8619e-3)


def test_figures_printed(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0
    assert "route_violations = 5\n" in result.stdout
    assert "setup_slack_ns = 3.8619\n" in result.stdout
    assert "hold_slack_ns = 4.4369\n" in result.stdout


@pytest.mark.parametrize("text", [
    SETUP.replace("time_unit_ns 1\n", ""),
    SETUP.replace("worst slack max 3.8619", ""),
    SETUP.replace("worst slack max 3.8619", "worst slack max 4.4685"),
    SETUP.replace("slack (MET)", "slack"),
    SETUP.replace("Path Type: max", "Path Type: min"),
    "",
], ids=["no unit", "no stated worst", "stated worst disagrees", "no path slack", "hold paths", "empty"])
def test_garbled_setup_fails(text):
    with pytest.raises(ValueError):
        flow_figures.worst_slack(text, "max")


@pytest.mark.parametrize("text", [
    ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""),
    ROUTE.replace('"detailedroute__antenna__violating__nets": 2', '"detailedroute__antenna__violating__nets": "2"'),
    ROUTE.replace("}", ""),
    "[]",
], ids=["no drc count", "count as text", "truncated", "not an object"])
def test_garbled_route_fails(text):
    with pytest.raises(ValueError):
        flow_figures.route_violations(text)


@pytest.mark.parametrize("missing", ["route", "setup", "hold"])
def test_missing_report_fails(tmp_path, missing):
    result = run(tmp_path, **{missing: None})
    assert result.returncode == 2
    assert " = " not in result.stdout
