#!/usr/bin/env python3
"""Violations and slack of the logic's routed design, from the flow's reports and one timing report a corner."""

import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
DRC_ENTRY = re.compile(r"^violation type:", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
COMPLAINT = re.compile(r"^(Warning|Error)\b.*$", re.M)


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def route_violations(log, drc_report):
    """Detailed route's count after its last iteration, checked against the entries of its DRC report."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("route log: no violation count from detailed routing")
    count = int(counts[-1])
    entries = len(DRC_ENTRY.findall(drc_report))
    if entries != count:
        raise ReportError(f"route log gives {count} violations, its DRC report lists {entries}")
    return count


def antenna_violations(log):
    """Nets that the last check_antennas of the route step found in violation."""
    counts = ANTENNA_NETS.findall(log)
    if not counts:
        raise ReportError("route log: no check_antennas result")
    return int(counts[-1])


def worst_slack(report, corner):
    """Worst of setup and hold slack in an OpenSTA report of one corner, in ns."""
    complaint = COMPLAINT.search(report)
    if complaint:
        raise ReportError(f"{corner} timing: {complaint.group(0)}")
    found = {}
    for kind, value in WORST_SLACK.findall(report):
        if kind in found:
            raise ReportError(f"{corner} timing: worst {kind} slack given twice")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{corner} timing: worst {kind} slack {value!r} is no number") from None
        if not math.isfinite(slack):
            raise ReportError(f"{corner} timing: worst {kind} slack {value} (no constrained path)")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{corner} timing: no worst {kind} slack")
    return min(found["max"], found["min"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--antenna-report", required=True)
    parser.add_argument("--slow", required=True, help="OpenSTA report at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA report at the fast corner")
    args = parser.parse_args(argv)

    try:
        log = read(args.route_log)
        violations = route_violations(log, read(args.drc_report))
        antennas = antenna_violations(log)
        # a clean check_antennas leaves its report empty, so text there with no violation is a stale log
        if antennas == 0 and read(args.antenna_report).strip():
            raise ReportError("route log gives no antenna violation, its report lists some")
        violations += antennas
        slow = worst_slack(read(args.slow), "slow")
        fast = worst_slack(read(args.fast), "fast")
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
