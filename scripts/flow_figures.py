#!/usr/bin/env python3
# Figures of the control logic flow

import argparse
import json
import re
import sys
from pathlib import Path

TOOL = "flow_figures.py"

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


def route_violations(text):
    """Sum the DRC errors and antenna nets of the detailed route from its metrics"""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"unreadable metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError("metrics are not a JSON object")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"no count {key}")
        total += value
    return total


def worst_slack(text, check):
    """Return the worst slack in ns of a report of ctrl_sta.tcl for the check max or min"""
    units = re.findall(rf"^time_unit_ns {NUMBER}$", text, re.MULTILINE)
    if len(units) != 1:
        raise ValueError("no single time_unit_ns line")
    unit_ns = float(units[0])
    if unit_ns <= 0:
        raise ValueError(f"time unit of {unit_ns} ns")

    # Every path printed, and the worst slack that OpenSTA states
    types = re.findall(r"^Path Type: (\w+)$", text, re.MULTILINE)
    slacks = [float(value) for value in
              re.findall(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.MULTILINE)]
    stated = re.findall(rf"^worst slack {check} {NUMBER}$", text, re.MULTILINE)
    if not slacks:
        raise ValueError("no path slack")
    if len(types) != len(slacks) or set(types) != {check}:
        raise ValueError(f"paths are not all of type {check}")
    if len(stated) != 1:
        raise ValueError(f"no single 'worst slack {check}' line")
    worst = min(slacks)
    if abs(float(stated[0]) - worst) > 1e-3:
        raise ValueError(f"worst slack {stated[0]} differs from the worst path at {worst}")
    return worst * unit_ns


def main(argv=None):
    parser = argparse.ArgumentParser(prog=TOOL, description="Print the route and slack figures of the flow.")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route")
    parser.add_argument("--setup", required=True, help="max path report at the slow corner")
    parser.add_argument("--hold", required=True, help="min path report at the fast corner")
    args = parser.parse_args(argv)

    paths = {name: Path(getattr(args, name)) for name in ("route", "setup", "hold")}
    for name, path in paths.items():
        if not path.is_file():
            print(f"{TOOL}: no {name} report at {path}", file=sys.stderr)
            return 2
    try:
        violations = route_violations(paths["route"].read_text())
        setup = worst_slack(paths["setup"].read_text(), "max")
        hold = worst_slack(paths["hold"].read_text(), "min")
    except ValueError as error:
        print(f"{TOOL}: {error}", file=sys.stderr)
        return 2

    print(f"{TOOL}: read {paths['route']}, {paths['setup']} and {paths['hold']}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
