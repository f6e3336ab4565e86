# ------------------------------------------------------------------------------
# flow_report.py  slack and routing figures of the encoder flow
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SETUP_METRIC = "finish__timing__setup__ws"
HOLD_METRIC = "finish__timing__hold__ws"
ROUTE_METRIC = "detailedroute__route__drc_errors"

# The corner report carries four decimals.
AGREEMENT_NS = 1e-3

# OpenSTA gives 1e30 as the slack of a corner with no constrained path.
UNCONSTRAINED_NS = 1e20

LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+(\S+)$")


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path} does not exist")
    return path.read_text()


def slack_value(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: slack {text!r} is not a number")
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
        raise FlowReportError(f"{where}: slack {text!r} means no constrained path")
    return value


def read_corner_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        where = f"{path}:{number}"
        match = LINE.match(line)
        if not match:
            raise FlowReportError(f"{where}: cannot read {line!r}")
        corner, check, text = match.groups()
        if corner not in CORNERS:
            raise FlowReportError(f"{where}: unknown corner {corner!r}")
        if (corner, check) in slacks:
            raise FlowReportError(f"{where}: second {check} slack for {corner}")
        slacks[(corner, check)] = slack_value(text, where)

    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise FlowReportError(f"{path}: no {check} slack for corner {corner}")
    return slacks


def read_metrics(path):
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not valid JSON ({error})")
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{path}: {key} is {value!r}, not a number")
    return value


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst_slacks(slacks):
    return {check: min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS}


def flow_figures(corner_path, finish_path, route_path):
    worst = worst_slacks(read_corner_slacks(corner_path))

    finish = read_metrics(finish_path)
    for check, key in (("setup", SETUP_METRIC), ("hold", HOLD_METRIC)):
        flow_value = slack_value(str(metric(finish, key, finish_path)), f"{finish_path}: {key}")
        if abs(flow_value - worst[check]) > AGREEMENT_NS:
            raise FlowReportError(
                f"worst {check} slack {worst[check]:.4f} ns of {corner_path} and "
                f"{key} = {flow_value:.4f} ns of {finish_path} disagree")

    violations = metric(read_metrics(route_path), ROUTE_METRIC, route_path)
    if not isinstance(violations, int) or violations < 0:
        raise FlowReportError(f"{route_path}: {ROUTE_METRIC} is {violations!r}, not a count")

    return {
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "route_violations": violations,
    }


def format_figures(figures):
    return "\n".join([
        f"setup_slack_ns = {figures['setup_slack_ns']:.4f}",
        f"hold_slack_ns = {figures['hold_slack_ns']:.4f}",
        f"route_violations = {figures['route_violations']:d}",
    ])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and routing figures of the encoder flow")
    parser.add_argument("--corners", required=True, help="6_corner_slack.rpt")
    parser.add_argument("--finish", required=True, help="6_report.json")
    parser.add_argument("--route", required=True, help="5_2_route.json")
    args = parser.parse_args(argv)

    try:
        figures = flow_figures(args.corners, args.finish, args.route)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
