# ------------------------------------------------------------------------------
# test_flow_report.py  figures of the encoder flow
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import flow_report
from flow_report import FlowReportError, flow_figures

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"


def case(name):
    return CASES / name


def figures(slack, finish, route="flow_route_clean.json"):
    return flow_figures(case(slack), case(finish), case(route))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_slow_corner_worse():
    found = figures("flow_slack_slow_worse.rpt", "flow_finish_slow_worse.json")
    assert found == {"setup_slack_ns": 0.0856, "hold_slack_ns": 0.0410, "route_violations": 0}


def test_fast_corner_worse():
    found = figures("flow_slack_fast_worse.rpt", "flow_finish_fast_worse.json",
                    "flow_route_three.json")
    assert found == {"setup_slack_ns": 0.3120, "hold_slack_ns": 0.1220, "route_violations": 3}


def test_negative_slack_stays_negative():
    found = figures("flow_slack_negative.rpt", "flow_finish_negative.json")
    assert found["setup_slack_ns"] == -0.2150
    assert found["hold_slack_ns"] == -0.0120


def test_printed_figures(capsys):
    code = flow_report.main([
        "--corners", str(case("flow_slack_negative.rpt")),
        "--finish", str(case("flow_finish_negative.json")),
        "--route", str(case("flow_route_three.json")),
    ])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = -0.2150",
        "hold_slack_ns = -0.0120",
        "route_violations = 3",
    ]


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slack, finish, route, message", [
    ("missing.rpt", "flow_finish_slow_worse.json", "flow_route_clean.json", "does not exist"),
    ("flow_slack_slow_worse.rpt", "missing.json", "flow_route_clean.json", "does not exist"),
    ("flow_slack_slow_worse.rpt", "flow_finish_slow_worse.json", "missing.json", "does not exist"),
    ("flow_slack_garbled.rpt", "flow_finish_slow_worse.json", "flow_route_clean.json", "cannot read"),
    ("flow_slack_no_fast.rpt", "flow_finish_slow_worse.json", "flow_route_clean.json",
     "no setup slack for corner fast"),
    ("flow_slack_unconstrained.rpt", "flow_finish_slow_worse.json", "flow_route_clean.json",
     "no constrained path"),
    ("empty.txt", "flow_finish_slow_worse.json", "flow_route_clean.json", "no setup slack"),
    ("flow_slack_slow_worse.rpt", "flow_finish_no_hold.json", "flow_route_clean.json",
     "no finish__timing__hold__ws"),
    ("flow_slack_slow_worse.rpt", "flow_finish_fast_worse.json", "flow_route_clean.json",
     "disagree"),
    ("flow_slack_slow_worse.rpt", "flow_finish_slow_worse.json", "flow_route_no_count.json",
     "no detailedroute__route__drc_errors"),
    ("flow_slack_slow_worse.rpt", "flow_finish_slow_worse.json", "flow_route_truncated.json",
     "not valid JSON"),
])
def test_bad_input_fails(slack, finish, route, message):
    with pytest.raises(FlowReportError, match=message):
        figures(slack, finish, route)


def test_failure_exits_non_zero(capsys):
    code = flow_report.main([
        "--corners", str(case("flow_slack_garbled.rpt")),
        "--finish", str(case("flow_finish_slow_worse.json")),
        "--route", str(case("flow_route_clean.json")),
    ])
    captured = capsys.readouterr()
    assert code == 1
    assert captured.out == ""
    assert "cannot read" in captured.err
