import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_figures", SCRIPT)
flow_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_figures)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


# SLACK
def test_known_slack():
    assert flow_figures.read_slack(CASES / "slack_slow.rpt") == ("slow", pytest.approx(20.0618479), pytest.approx(0.2896047))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_from_fast_corner(order):
    paths = [CASES / "slack_slow.rpt", CASES / "slack_fast.rpt"][::order]
    setup, hold = flow_figures.worst_slack(paths)
    assert setup == pytest.approx(19.9901026)
    assert hold == pytest.approx(0.1257313)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_from_slow_corner(order):
    paths = [CASES / "slack_slow_b.rpt", CASES / "slack_fast_b.rpt"][::order]
    setup, hold = flow_figures.worst_slack(paths)
    assert setup == pytest.approx(1.5)
    assert hold == pytest.approx(-0.02)


@pytest.mark.parametrize("case", ["slack_no_path.rpt", "slack_no_hold.rpt", "slack_garbled.rpt", "slack_missing.rpt"])
def test_bad_slack_report_fails(case):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.read_slack(CASES / case)


def test_same_corner_twice_fails():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst_slack([CASES / "slack_slow.rpt", CASES / "slack_slow_b.rpt"])


# ROUTING
def test_known_violations():
    assert flow_figures.violations(CASES / "route_drc_11.rpt", CASES / "route_11.log") == 11
    assert flow_figures.violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


@pytest.mark.parametrize(
    "report, log",
    [
        ("route_drc_clean.rpt", "route_11.log"),
        ("route_drc_11.rpt", "route_clean.log"),
        ("route_drc_clean.rpt", "route_unfinished.log"),
        ("route_drc_garbled.rpt", "route_11.log"),
        ("route_drc_missing.rpt", "route_clean.log"),
        ("route_drc_clean.rpt", "route_missing.log"),
    ],
)
def test_bad_route_reports_fail(report, log):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.violations(CASES / report, CASES / log)


# COMMAND LINE
def test_prints_three_figures():
    result = run("--slack", CASES / "slack_slow_b.rpt", CASES / "slack_fast_b.rpt",
                 "--drc", CASES / "route_drc_11.rpt", "--route-log", CASES / "route_11.log")
    assert result.returncode == 0
    assert figures(result.stdout) == {"setup_slack_ns": 1.5, "hold_slack_ns": -0.02, "violations": 11}


def test_failure_prints_no_figure():
    result = run("--slack", CASES / "slack_slow.rpt", CASES / "slack_no_path.rpt",
                 "--drc", CASES / "route_drc_clean.rpt", "--route-log", CASES / "route_clean.log")
    assert result.returncode != 0
    assert result.stdout == ""
