#!/usr/bin/env python3
"""Power of the routed logic from the gate-level TRACK window, beside the flow's vectorless figure."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from flow_report import ReportError, power_table as checked_table, read  # noqa: E402


WORD_NS = 8.0
LINE_RATE_GBPS = 2.0
# The antenna diodes are in the database but not in the simulated netlist, so a few pins stay unannotated.
UNANNOTATED_SHARE = 0.01

# BENCH LOG
SUMMARY = re.compile(r"^summary: checks = (\d+) failures = (\d+) words = (\d+)\s*$")
WINDOW = re.compile(r"^window: from ([0-9.]+) ns, (\d+) words, ([0-9.]+) ns\s*$")


def bench_window(text):
    """Words and length (ns) of the dumped window, from a bench log without failures."""
    lines = text.splitlines()
    summaries = [match for match in map(SUMMARY.match, lines) if match]
    windows = [match for match in map(WINDOW.match, lines) if match]
    if len(summaries) != 1 or len(windows) != 1:
        raise ReportError("the bench log must hold exactly one summary and one window")
    checks, failures = int(summaries[0].group(1)), int(summaries[0].group(2))
    if checks == 0 or failures:
        misses = [line for line in lines if line.startswith("miss: ")]
        raise ReportError(f"the bench failed {failures} of {checks} checks: {misses[:3]}")
    words, length_ns = int(windows[0].group(2)), float(windows[0].group(3))
    if words <= 0 or not math.isfinite(length_ns) or abs(length_ns - words * WORD_NS) > 0.01 * words * WORD_NS:
        raise ReportError(f"a window of {words} words lasts {length_ns} ns")
    return words, length_ns


# ANALYSIS LOG
ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.\s*$")
# No VCD time, a clock pin without transitions, a clock period other than the SDC's
VCD_WARNINGS = re.compile(r"STA-(1450|1451|1452|1453)\b")


def annotated_pins(log):
    lines = log.splitlines()
    for line in lines:
        if VCD_WARNINGS.search(line) or line.startswith("Error"):
            raise ReportError(f"the analysis log holds {line.strip()[:100]!r}")
    counts = [int(match.group(1)) for match in map(ANNOTATED.match, lines) if match]
    if len(counts) != 1 or counts[0] == 0:
        raise ReportError("the analysis log must report one read of the activity, with pins annotated")
    return counts[0]


# POWER REPORTS
CORNER = re.compile(r"^corner (\S+)\s*$")
FLOPS = re.compile(r"^flops (\d+) quiet (\d+)\s*$")
BLOCK = re.compile(r"^block (\S+) flops (\d+) quiet (\d+)\s*$")
ORIGIN = re.compile(r"^(vcd|saif|user|unannotated)\s+(\d+)\s*$")
COLUMNS = ("internal", "switching", "leakage", "total")


def power_table(lines):
    """report_power's table as {group: {column: watts}}."""
    return {group: dict(zip(COLUMNS, values)) for group, values in checked_table(lines).items()}


def power_report(text, kind):
    """Table, flop census and annotation counts of one typical report. The kind is vectorless, vcd (every pin
    from the dump) or propagated (flop outputs and ports from the dump)."""
    lines = text.splitlines()
    corners = [match.group(1) for match in map(CORNER.match, lines) if match]
    if corners != ["typical"]:
        raise ReportError("a power report must name the typical corner and no other")
    dumps = [line.rstrip() for line in lines if line.startswith("activity vcd ")]
    found = "vectorless" if not dumps else "propagated" if dumps[0].endswith(" flops") else "vcd"
    if len(dumps) > 1 or found != kind:
        raise ReportError(f"a {kind} report was expected and a {found} report was given")

    # Flops, by block and in all
    census = [match for match in map(FLOPS.match, lines) if match]
    if len(census) != 1:
        raise ReportError("a power report must hold exactly one flop census")
    flops, quiet = int(census[0].group(1)), int(census[0].group(2))
    blocks = {}
    for match in map(BLOCK.match, lines):
        if match:
            if match.group(1) in blocks:
                raise ReportError(f"block {match.group(1)} is counted twice")
            blocks[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    if flops == 0 or quiet > flops or any(count[1] > count[0] for count in blocks.values()):
        raise ReportError(f"{quiet} quiet flops of {flops}")
    if sum(count[0] for count in blocks.values()) != flops or sum(count[1] for count in blocks.values()) != quiet:
        raise ReportError("the blocks' flops do not add up to the census")

    origins = {}
    for match in map(ORIGIN.match, lines):
        if match:
            if match.group(1) in origins:
                raise ReportError(f"two counts of {match.group(1)} pins")
            origins[match.group(1)] = int(match.group(2))
    if kind != "vectorless" and ("vcd" not in origins or "unannotated" not in origins):
        raise ReportError(f"the {kind} report holds no annotation counts")
    return {"table": power_table(lines), "flops": flops, "quiet": quiet, "blocks": blocks, "origins": origins}


# FIGURES
def figures(bench, log, vectorless, simulated, propagated):
    words, length_ns = bench_window(read(bench))
    annotated = annotated_pins(read(log))
    base = power_report(read(vectorless), "vectorless")
    window = power_report(read(simulated), "vcd")
    mixed = power_report(read(propagated), "propagated")

    origins = window["origins"]
    if origins["vcd"] != annotated:
        raise ReportError(f"{origins['vcd']} pins carry the dump's activity, but {annotated} were annotated")
    pins = sum(origins.values())
    if origins["unannotated"] > UNANNOTATED_SHARE * pins:
        raise ReportError(f"{origins['unannotated']} of {pins} pins have no activity from the dump")
    if mixed["origins"]["vcd"] < mixed["flops"] or sum(mixed["origins"].values()) != pins:
        raise ReportError("the propagated report does not keep the flop outputs of the dump")
    if not base["blocks"].keys() == window["blocks"].keys() == mixed["blocks"].keys():
        raise ReportError("the reports count flops in different blocks")
    if any(base["blocks"][name][0] != window["blocks"][name][0] for name in base["blocks"]):
        raise ReportError("the reports count different flops")
    if mixed["blocks"] != window["blocks"]:
        raise ReportError("the propagated report's flops are not the dump's")

    table = window["table"]
    total = table["Total"]["total"]
    values = {
        "window_words": words,
        "window_us": 1e-3 * length_ns,
        "unannotated_pins": origins["unannotated"],
        "power_mw": 1e3 * total,
        "energy_pj": 1e3 * total / LINE_RATE_GBPS,
        "clock_mw": 1e3 * table["Clock"]["total"],
        "clock_share_pct": 100 * table["Clock"]["total"] / total,
        "sequential_mw": 1e3 * table["Sequential"]["total"],
        "combinational_mw": 1e3 * table["Combinational"]["total"],
        "internal_mw": 1e3 * table["Total"]["internal"],
        "switching_mw": 1e3 * table["Total"]["switching"],
        "leakage_nw": 1e9 * table["Total"]["leakage"],
        "flops": window["flops"],
        "quiet_flops": window["quiet"],
        "propagated_power_mw": 1e3 * mixed["table"]["Total"]["total"],
        "propagated_combinational_mw": 1e3 * mixed["table"]["Combinational"]["total"],
        "vectorless_power_mw": 1e3 * base["table"]["Total"]["total"],
        "vectorless_clock_mw": 1e3 * base["table"]["Clock"]["total"],
        "vectorless_sequential_mw": 1e3 * base["table"]["Sequential"]["total"],
        "vectorless_combinational_mw": 1e3 * base["table"]["Combinational"]["total"],
        "vectorless_quiet_flops": base["quiet"],
    }
    blocks = {name: (count, window["blocks"][name][1], base["blocks"][name][1])
              for name, (count, _) in sorted(base["blocks"].items())}
    return values, blocks


FORMATS = {"window_us": ".3f", "clock_share_pct": ".1f", "leakage_nw": ".1f"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", required=True, help="log of the gate-level bench")
    parser.add_argument("--log", required=True, help="log of the power analysis")
    parser.add_argument("--vectorless", required=True, help="the flow's vectorless typical report")
    parser.add_argument("--vcd", required=True, help="typical report with the dumped activity")
    parser.add_argument("--propagated", required=True,
                        help="typical report with the dumped flop outputs and ports, and the gates propagated")
    arguments = parser.parse_args(argv)

    try:
        values, blocks = figures(arguments.bench, arguments.log, arguments.vectorless, arguments.vcd,
                                 arguments.propagated)
    except ReportError as error:
        print(f"logic_power: {error}", file=sys.stderr)
        return 1

    for name, (count, quiet, quiet_vectorless) in blocks.items():
        print(f"block {name}: {count} flops, {quiet} quiet in the window, {quiet_vectorless} vectorless",
              file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:{FORMATS.get(name, '.4f') if isinstance(value, float) else 'd'}}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
