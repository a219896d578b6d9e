#!/usr/bin/env python3
"""Stock-flow figures of the decoder"""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE_FOLDER = Path("sky130hd") / "decoder" / "base"
SLACK_LINE = re.compile(r"(\S+) (\S+) (-?\d+\.\d+)")
DRC_METRIC = "detailedroute__route__drc_errors"
VIOLATION_LINE = "violation type:"

# Slacks this large mean that the timer found no constrained path
LARGEST_SLACK_NS = 1000.0


class ReportError(Exception):
    pass


def report(message):
    print(f"flow_report: {message}", file=sys.stderr)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}")


def read_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unreadable line '{line.strip()}'")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise ReportError(f"{path}:{number}: unknown corner or check '{corner} {check}'")
        if (corner, check) in slacks:
            raise ReportError(f"{path}:{number}: {corner} {check} given twice")
        if abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"{path}:{number}: {corner} {check} has no constrained path")
        slacks[corner, check] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def read_violations(metrics_path, drc_path):
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path}: not JSON ({error.msg})")
    count = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise ReportError(f"{metrics_path}: no count under {DRC_METRIC}")

    # Check the count against the final report
    listed = sum(line.startswith(VIOLATION_LINE) for line in read_text(drc_path).splitlines())
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations, the metrics {count}")
    return count


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE_FOLDER
    slacks = read_slacks(reports / "6_corners.rpt")
    for (corner, check), value in slacks.items():
        report(f"{check} slack {value:.3f} ns at the {corner} corner")
    violations = read_violations(work / "logs" / STAGE_FOLDER / "5_2_route.json",
                                 reports / "5_route_drc.rpt")
    return {
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
        "violations": violations,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except ReportError as error:
        report(str(error))
        return 1
    print(f"setup_slack_ns = {found['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.3f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
