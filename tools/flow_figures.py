#!/usr/bin/env python3
"""Violations and worst slacks of the routed tx_control, from the reports that flow/run.sh gathers."""

import json
import math
import os
import re
import sys

USAGE = "usage: flow_figures.py DRC_REPORT ROUTE_METRICS_JSON JUDGE_LOG..."
CORNERS = ("slow", "fast")
DRC_METRIC = "detailedroute__route__drc_errors"

CORNER = re.compile(r"^corner (\S+)$")
WORST = re.compile(r"^worst slack (max|min) (\S+)$")
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.$")
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.$")
UNCONNECTED = re.compile(r"^unconnected output (\S+)$")
ANTENNA_PINS = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ERROR = re.compile(r"^\[ERROR |^Error:")


class FlowReportError(Exception):
    pass


def _read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"no {path}")
    with open(path) as handle:
        return handle.read()


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        raise FlowReportError(f"{where}: {text!r} is not a finite number")
    return value


def _once(found, what, where):
    if len(found) != 1:
        raise FlowReportError(f"{where}: {len(found)} lines of {what}, expected one")
    return found[0]


def drc_count(report, where="DRC report"):
    """Violations listed in the detailed router's DRC report; an empty report lists none."""
    lines = [line for line in report.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and count == 0:
        raise FlowReportError(f"{where}: no violation entries in a report that is not empty")
    return count


def drc_metric(text, where="route metrics"):
    """The detailed router's final violation count from the metrics of its step."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowReportError(f"{where}: not json ({error})")
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FlowReportError(f"{where}: no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{where}: {DRC_METRIC} is {value!r}, not a count")
    return value


def judge(text, where="judge log"):
    """One corner's figures: {corner, setup_ns, hold_ns, antenna_pins, antenna_nets}."""
    lines = text.splitlines()
    errors = [line for line in lines if ERROR.match(line)]
    if errors:
        raise FlowReportError(f"{where}: {errors[0]}")

    corners, slacks, unconnected = [], {"max": [], "min": []}, set()
    antenna_pins, antenna_nets, unannotated, partial = [], [], [], []
    listed = None
    for line in lines:
        if listed is not None:
            if line.startswith(" ") and line.strip():
                listed.append(line.strip())
                continue
            listed = None
        match = CORNER.match(line)
        if match:
            corners.append(match.group(1))
        match = WORST.match(line)
        if match:
            slacks[match.group(1)].append(_number(match.group(2), where))
        match = UNCONNECTED.match(line)
        if match:
            unconnected.add(match.group(1))
        match = UNANNOTATED.match(line)
        if match:
            listed = []
            unannotated.append((int(match.group(1)), listed))
        match = PARTIAL.match(line)
        if match:
            partial.append(int(match.group(1)))
        match = ANTENNA_PINS.match(line)
        if match:
            antenna_pins.append(int(match.group(1)))
        match = ANTENNA_NETS.match(line)
        if match:
            antenna_nets.append(int(match.group(1)))

    corner = _once(corners, "corner", where)
    if corner not in CORNERS:
        raise FlowReportError(f"{where}: corner {corner!r} is none of {', '.join(CORNERS)}")
    count, pins = _once(unannotated, "unannotated drivers", where)
    if count != len(pins):
        raise FlowReportError(f"{where}: {count} unannotated drivers counted, {len(pins)} listed")
    without_net = {pin.replace("\\", "") for pin in unconnected}
    loaded = [pin for pin in pins if pin.replace("\\", "") not in without_net]
    if loaded:
        raise FlowReportError(f"{where}: no parasitics on the net of {', '.join(loaded)}")
    if _once(partial, "partially unannotated drivers", where) != 0:
        raise FlowReportError(f"{where}: partially unannotated drivers")
    return {
        "corner": corner,
        "setup_ns": _once(slacks["max"], "worst setup slack", where),
        "hold_ns": _once(slacks["min"], "worst hold slack", where),
        "antenna_pins": _once(antenna_pins, "antenna pin violations", where),
        "antenna_nets": _once(antenna_nets, "antenna net violations", where),
    }


def figures(drc_report, route_metrics, judge_logs):
    """violations, setup_slack_ns and hold_slack_ns from the texts of the reports."""
    drc = drc_count(drc_report)
    metric = drc_metric(route_metrics)
    if drc != metric:
        raise FlowReportError(f"DRC report lists {drc} violations, route metrics count {metric}")
    corners = [judge(text, f"judge log {number}") for number, text in enumerate(judge_logs, start=1)]
    names = sorted(corner["corner"] for corner in corners)
    if names != sorted(CORNERS):
        raise FlowReportError(f"judged corners {', '.join(names) or 'none'}, expected {', '.join(CORNERS)}")
    antennas = {corner["antenna_pins"] for corner in corners}
    if len(antennas) != 1:
        raise FlowReportError("the corners count different antenna violations on one database")
    return {
        "violations": drc + antennas.pop(),
        "setup_slack_ns": min(corner["setup_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_ns"] for corner in corners),
        "corners": corners,
    }


def main(argv):
    if len(argv) < 4:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        drc_report, route_metrics = _read(argv[1]), _read(argv[2])
        result = figures(drc_report, route_metrics, [_read(path) for path in argv[3:]])
    except FlowReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for corner in result["corners"]:
        print(f"{corner['corner']}: setup {corner['setup_ns']:.4f} ns, hold {corner['hold_ns']:.4f} ns, "
              f"antenna pins {corner['antenna_pins']}", file=sys.stderr)
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
