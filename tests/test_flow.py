# ----------------------------------------------------------------------------
# test_flow.py   Figures read from the retimer flow's reports
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "logic"))

import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
SCRIPT = os.path.join(ROOT, "logic", "flow_figures.py")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def run(corners, route="route.json", finish="finish.json"):
    command = [sys.executable, SCRIPT, "--route", case(route), "--finish", case(finish)]
    command += [f"{name}={case(report)}" for name, report in corners.items()]
    return subprocess.run(command, capture_output=True, text=True)


def printed_figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_routed_retimer_reports():
    result = run({"slow": "slow.rpt", "fast": "fast.rpt"})
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == {"slack_ns": "0.0565", "violations": "0"}


def test_corner_report_values():
    assert flow_figures.read_corner(text("slow.rpt")) == {
        "setup": 0.4026, "hold": 0.0565, "slew": 0, "cap": 0, "fanout": 0}
    assert flow_figures.read_corner(text("fast.rpt"))["setup"] == 0.8435


@pytest.mark.parametrize("first, second, worst", [
    ("setup_negative.rpt", "hold_negative.rpt", -0.1200),
    ("hold_negative.rpt", "setup_negative.rpt", -0.1200),
    ("hold_small.rpt", "setup_small.rpt", 0.0520),
    ("setup_small.rpt", "hold_small.rpt", 0.0520),
    ("hold_negative.rpt", "setup_small.rpt", -0.0450),
    ("setup_small.rpt", "hold_negative.rpt", -0.0450),
])
def test_worst_slack_over_sides_and_corners(first, second, worst):
    corners = {"slow": flow_figures.read_corner(text(first)),
               "fast": flow_figures.read_corner(text(second))}
    route = flow_figures.read_route(text("route.json"))
    slack, violations = flow_figures.figures(corners, route)
    assert slack == pytest.approx(worst, abs=1e-9)
    assert violations == 0


def test_violations_add_up():
    corners = {"slow": flow_figures.read_corner(text("drv.rpt")),
               "fast": flow_figures.read_corner(text("hold_small.rpt"))}
    route = flow_figures.read_route(text("route_dirty.json"))
    assert route == {"drc": 3, "antenna": 1}
    assert flow_figures.figures(corners, route) == (0.052, 3 + 1 + 2 + 1 + 4)


def test_printed_figures_are_exactly_two():
    result = run({"slow": "setup_negative.rpt", "fast": "hold_small.rpt"}, route="route_dirty.json")
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout) == {"slack_ns": "-0.1200", "violations": "4"}


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("report", [
    "empty.rpt", "no_hold.rpt", "slack_word.rpt", "slack_inf.rpt", "slack_twice.rpt",
    "count_negative.rpt",
])
def test_garbled_corner_fails(report):
    with pytest.raises(FigureError):
        flow_figures.read_corner(text(report))
    result = run({"slow": "slow.rpt", "fast": report})
    assert result.returncode != 0
    assert printed_figures(result.stdout) == {}


@pytest.mark.parametrize("route", ["route_truncated.json", "route_no_drc.json", "route_word.json"])
def test_garbled_route_metrics_fail(route):
    if route == "route_no_drc.json":
        assert "detailedroute__route__drc_errors" not in json.loads(text(route))
    with pytest.raises(FigureError):
        flow_figures.read_route(text(route))
    result = run({"slow": "slow.rpt", "fast": "fast.rpt"}, route=route)
    assert result.returncode != 0
    assert printed_figures(result.stdout) == {}


@pytest.mark.parametrize("corners, route, finish", [
    ({"slow": "slow.rpt", "fast": "absent.rpt"}, "route.json", "finish.json"),
    ({"slow": "slow.rpt", "fast": "fast.rpt"}, "absent.json", "finish.json"),
    ({"slow": "slow.rpt", "fast": "fast.rpt"}, "route.json", "absent.json"),
])
def test_missing_report_fails(corners, route, finish):
    result = run(corners, route=route, finish=finish)
    assert result.returncode != 0
    assert "absent" in result.stderr
    assert printed_figures(result.stdout) == {}
