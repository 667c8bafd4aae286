#!/usr/bin/env python3
"""Trim logic flow figures"""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
TIMING_LINE = re.compile(
    r"^timing: (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)\s*$")


class FigureError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what} reads {text!r}, not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FigureError(f"{what} reads {text}")
    return value


def corner_slacks(log_text):
    """Setup and hold slack of each corner from the timing log"""
    slacks = {}
    for line in log_text.splitlines():
        match = TIMING_LINE.match(line.strip())
        if not match:
            continue
        corner = match.group(1)
        if corner in slacks:
            raise FigureError(f"corner {corner} is reported twice")
        slacks[corner] = (number(match.group(2), f"{corner} setup slack"),
                          number(match.group(3), f"{corner} hold slack"))
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise FigureError(f"no slack for corner {', '.join(missing)}")
    return {corner: slacks[corner] for corner in CORNERS}


def worst(slacks):
    """Worst setup and worst hold slack over the corners"""
    return (min(setup for setup, _ in slacks.values()),
            min(hold for _, hold in slacks.values()))


def route_violations(metrics_text, report_text):
    """Detailed-route violations, the metric checked against the DRC report"""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or value < 0:
        raise FigureError(f"route metrics hold no violation count ({value!r})")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    if listed != value:
        raise FigureError(f"the DRC report lists {listed} violations, the metrics {value}")
    return value


def design_size(metrics_text):
    """Placed cells, fill left out, and their area"""
    try:
        metrics = json.loads(metrics_text)
        count = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FigureError(f"finish metrics hold no cell count: {error}") from None
    return int(count), float(area)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: figures.py TIMING_LOG FLOW_FOLDER")
    timing_log, flow = argv[1], Path(argv[2])
    logs = flow / "logs/ihp-sg13g2/trimosc_trim/base"
    reports = flow / "reports/ihp-sg13g2/trimosc_trim/base"
    try:
        slacks = corner_slacks(read(timing_log))
        violations = route_violations(read(logs / "5_2_route.json"),
                                      read(reports / "5_route_drc.rpt"))
        cells, area = design_size(read(logs / "6_report.json"))
    except FigureError as error:
        sys.exit(f"flow: {error}")

    # print each corner, then the figures
    for corner, (setup, hold) in slacks.items():
        print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"flow: {cells} cells, {area:.1f} um2 without fill")
    setup, hold = worst(slacks)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main(sys.argv)
