#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "rhiqcol_sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
EARLY_DERATE = 0.95
LATE_DERATE = 1.05
SLACK_LIMIT_NS = 1000.0  # OpenSTA reports a corner with no timed path as a huge slack

VIOLATION = re.compile(r"violation type: (\S.*)$")
SOURCES = re.compile(r"\s+srcs:.*$")
BOX = re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\) - \(\s*[-\d.]+,\s*[-\d.]+\) on Layer \S+$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DERATE = re.compile(r"set_timing_derate\s+-(early|late)\s+(\S+)$")


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: line {line_number}: {text!r} is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{path}: line {line_number}: {text!r} is not finite")
    return value


# ROUTING
def drc_violations(path):
    count = 0
    has_box = True
    for line_number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if not has_box:
                raise ReportError(f"{path}: violation before line {line_number} has no bbox")
            count += 1
            has_box = False
        elif count and SOURCES.match(line):
            continue
        elif count and BOX.match(line):
            has_box = True
        else:
            raise ReportError(f"{path}: line {line_number} not understood: {line.strip()}")
    if not has_box:
        raise ReportError(f"{path}: last violation has no bbox")
    return count


def logged_violations(path):
    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, read_lines(path)) if match]
    if not counts:
        raise ReportError(f"{path}: no violation count from the detailed router")
    return counts[-1]


def route_violations(drc_report, route_log):
    listed = drc_violations(drc_report)
    logged = logged_violations(route_log)
    if listed != logged:
        raise ReportError(f"{drc_report} lists {listed} violations, {route_log} counts {logged}")
    return listed


# SLACK
def corner_slack(path):
    slack = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise ReportError(f"{path}: line {line_number} not understood: {line.strip()}")
        key = (fields[0], fields[1])
        if key in slack:
            raise ReportError(f"{path}: line {line_number} repeats {fields[0]} {fields[1]}")
        value = number(fields[2], path, line_number)
        if abs(value) >= SLACK_LIMIT_NS:
            raise ReportError(f"{path}: line {line_number}: no path timed for {fields[0]} {fields[1]}")
        slack[key] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    return {corner: min(slack[(corner, check)] for check in CHECKS) for corner in CORNERS}


def check_derate(path):
    derate = {}
    for line_number, line in enumerate(read_lines(path), start=1):
        if not line.startswith("set_timing_derate"):
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise ReportError(f"{path}: line {line_number} not understood: {line.strip()}")
        derate[match.group(1)] = number(match.group(2), path, line_number)
    if "early" not in derate or "late" not in derate:
        raise ReportError(f"{path}: no early and late derate on cells and nets")
    if derate["early"] > EARLY_DERATE + 1e-9 or derate["late"] < LATE_DERATE - 1e-9:
        raise ReportError(f"{path}: derate {derate['early']} and {derate['late']} is weaker than 5%")


def check_extracted(results):
    for corner in CORNERS:
        lines = read_lines(results / f"6_final_{corner}.spef")
        if not lines or not lines[0].startswith("*SPEF"):
            raise ReportError(f"{results}: no parasitics of the {corner} corner")


# FIGURES
def figures(work):
    tail = Path(PLATFORM) / DESIGN / VARIANT
    reports = Path(work) / "reports" / tail
    results = Path(work) / "results" / tail
    check_derate(results / "6_final.sdc")
    check_extracted(results)
    result = {"route_violations": route_violations(reports / "5_route_drc.rpt",
                                                   Path(work) / "logs" / tail / "5_2_route.log")}
    for corner, slack in corner_slack(reports / "6_corner_slack.rpt").items():
        result[f"slack_{corner}_ns"] = slack
    return result


def main():
    parser = argparse.ArgumentParser(description="route violations and corner slack from the flow's reports")
    parser.add_argument("work", help="the flow's WORK_HOME, e.g. build/flow")
    args = parser.parse_args()
    try:
        result = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
