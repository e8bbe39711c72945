#!/usr/bin/env python3
"""Figures of the routed logic from the flow's reports and the per-corner timing and power reports."""

import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


# DETAILED ROUTING
DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:.*"),
    re.compile(r"bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+"),
)
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def drc_violations(report, route_log):
    """Violations in the router's DRC report, which must agree with the router's last count in its log."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise ReportError(f"DRC report line {number} not understood: {line[:80]!r}")
        if line.startswith("violation type:"):
            count += 1

    counts = [int(match.group(1)) for match in map(ROUTE_COUNT.search, route_log.splitlines()) if match]
    if not counts:
        raise ReportError("the routing log holds no count of violations")
    if counts[-1] != count:
        raise ReportError(f"the DRC report lists {count} violations and the routing log's last count is {counts[-1]}")
    return count


# ANTENNAS
ANTENNA_COUNT = re.compile(r"\[INFO ANT-000[12]\] Found (\d+) (net|pin) violations\.?\s*$")


def antenna_violations(route_log, report):
    """Nets that break the antenna rule, from the last check in the routing log. That check writes the report,
    which holds nothing when no net breaks the rule."""
    last = {}
    for line in route_log.splitlines():
        match = ANTENNA_COUNT.search(line)
        if match:
            last[match.group(2)] = int(match.group(1))
    if set(last) != {"net", "pin"}:
        raise ReportError("the routing log holds no antenna check")
    if last["net"] == 0 and report.strip():
        raise ReportError("the antenna report lists violations that the routing log does not count")
    if last["net"] > 0 and not report.strip():
        raise ReportError("the routing log counts antenna violations that the antenna report does not list")
    return last["net"]


# TIMING
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$")
CORNER = re.compile(r"^corner (\S+)\s*$")
SETUP_WARNING = re.compile(r"^Warning: There (is|are) .*$")


def corner_slacks(text):
    """Corner name, worst setup slack and worst hold slack (ns) of one corner's report."""
    corners = [match.group(1) for match in map(CORNER.match, text.splitlines()) if match]
    if len(corners) != 1:
        raise ReportError("a timing report must name exactly one corner")

    slacks = {}
    for line in text.splitlines():
        if SETUP_WARNING.match(line):
            raise ReportError(f"corner {corners[0]}: check_setup found a problem: {line.strip()}")
        match = SLACK.match(line)
        if not match:
            continue
        if match.group(1) in slacks:
            raise ReportError(f"corner {corners[0]}: two worst {match.group(1)} slacks")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"corner {corners[0]}: slack {match.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"corner {corners[0]}: no constrained {match.group(1)} path")
        slacks[match.group(1)] = value
    if set(slacks) != {"max", "min"}:
        raise ReportError(f"corner {corners[0]}: setup or hold slack missing")
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(texts):
    """Worst setup and hold slack over every corner's report, each corner once."""
    results = [corner_slacks(text) for text in texts]
    names = [name for name, _, _ in results]
    if len(set(names)) != len(names):
        raise ReportError(f"a corner is reported twice: {names}")
    return min(setup for _, setup, _ in results), min(hold for _, _, hold in results)


# POWER
POWER_TITLE = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$")
POWER_UNITS = re.compile(r"^\s*Power\s+Power\s+Power\s+Power\s+\((\S+)\)\s*$")
POWER_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%\s*$")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
LINE_RATE_GBPS = 2.0


def close(value, reference, tolerance=1e-3):
    return abs(value - reference) <= tolerance * abs(reference) + 1e-12


def power_table(lines):
    """report_power's table as {group: [internal, switching, leakage, total, share]}, after checking that it
    adds up."""
    titles = [number for number, line in enumerate(lines) if POWER_TITLE.match(line)]
    if len(titles) != 1:
        raise ReportError("the power report must hold exactly one power table")
    start = titles[0]
    units = POWER_UNITS.match(lines[start + 1]) if start + 1 < len(lines) else None
    if not units or units.group(1) != "Watts":
        raise ReportError("the power table is not in watts")

    # Rows, each group once and Total last
    rows = {}
    for line in lines[start + 2:]:
        if not line.strip() or set(line.strip()) == {"-"}:
            continue
        match = POWER_ROW.match(line)
        if not match or match.group(1) not in POWER_GROUPS or match.group(1) in rows:
            raise ReportError(f"power table line not understood: {line.strip()[:80]!r}")
        try:
            values = [float(field) for field in match.group(2, 3, 4, 5, 6)]
        except ValueError:
            raise ReportError(f"power table line not understood: {line.strip()[:80]!r}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise ReportError(f"power of {match.group(1)} is not a number of watts: {line.strip()[:80]!r}")
        rows[match.group(1)] = values
        if match.group(1) == "Total":
            break
    if set(rows) != set(POWER_GROUPS):
        raise ReportError(f"the power table lacks {sorted(set(POWER_GROUPS) - set(rows))}")

    # Consistency
    total = rows["Total"][3]
    if total <= 0:
        raise ReportError("the power table's total is not positive")
    for group in POWER_GROUPS:
        internal, switching, leakage, group_total, _ = rows[group]
        if not close(internal + switching + leakage, group_total):
            raise ReportError(f"the power of {group} is not the sum of its columns")
    for column in range(4):
        if not close(sum(rows[group][column] for group in POWER_GROUPS[:-1]), rows["Total"][column]):
            raise ReportError("the power table's total is not the sum of its groups")
    for group in POWER_GROUPS:
        if abs(rows[group][4] - 100 * rows[group][3] / total) > 0.1:
            raise ReportError(f"the share of {group} does not match its power")
    return rows


def total_power_mw(text):
    """Total power (mW) in the typical corner's report_power table, after checking the table adds up."""
    lines = text.splitlines()
    corners = [match.group(1) for match in map(CORNER.match, lines) if match]
    if corners != ["typical"]:
        raise ReportError("the power report must name the typical corner and no other")
    return 1e3 * power_table(lines)["Total"][3]


# FIGURES
def figures(drc, route_log, antenna, timing, power):
    log = read(route_log)
    violations = drc_violations(read(drc), log) + antenna_violations(log, read(antenna))
    setup, hold = worst_slacks([read(path) for path in timing])
    power_mw = total_power_mw(read(power))
    return {"violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold,
            # mW over Gb/s is pJ a bit
            "power_mw": power_mw, "energy_pj": power_mw / LINE_RATE_GBPS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed routing DRC report")
    parser.add_argument("--route-log", required=True, help="detailed routing log, with its antenna checks")
    parser.add_argument("--antenna", required=True, help="report of the last antenna check")
    parser.add_argument("--timing", required=True, nargs="+", help="one timing report for each corner")
    parser.add_argument("--power", required=True, help="power report at the typical corner")
    arguments = parser.parse_args(argv)

    try:
        values = figures(arguments.drc, arguments.route_log, arguments.antenna, arguments.timing, arguments.power)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"power_mw = {values['power_mw']:.4f}")
    print(f"energy_pj = {values['energy_pj']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
