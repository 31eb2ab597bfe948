#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("sky130hd/escort_ctrl/base")
CLOCKS = ("ref_clk", "fb_clk", "clk_logic")
POWER_PERIODS_NS = {"ref_clk": 8.0, "fb_clk": 8.0, "clk_logic": 32.0}
NOT_COUNTED = ("fill", "tap", "decap")
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


# REPORT SECTIONS
def section(text, title):
    """Lines of the section '== title' of a timing report, up to the next section."""
    lines = text.splitlines()
    try:
        start = lines.index(f"== {title}") + 1
    except ValueError:
        raise ReportError(f"no section '{title}'") from None
    end = next((i for i in range(start, len(lines)) if lines[i].startswith("== ")), len(lines))
    return [line for line in lines[start:end] if line.strip()]


def slack_table(text, title):
    """Worst slack of each path group in a 'report_checks -format slack_only' section."""
    lines = section(text, title)
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise ReportError(f"section '{title}' is no slack table")
    groups = {}
    for line in lines[2:]:
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"unreadable line in '{title}': {line!r}")
        groups[match.group(1)] = float(match.group(2))
    missing = [clock for clock in CLOCKS if clock not in groups]
    if missing:
        raise ReportError(f"section '{title}' has no group {', '.join(missing)}")
    return groups


def worst_slack(text, title):
    return min(slack_table(text, title).values())


def clock_periods(text):
    periods = {}
    for line in section(text, "clock periods (ns)"):
        match = re.fullmatch(rf"(\S+) ({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"unreadable clock line {line!r}")
        periods[match.group(1)] = float(match.group(2))
    for clock in ("ref_clk", "fb_clk"):
        if periods.get(clock, 0.0) <= 0.0:
            raise ReportError(f"no period for {clock}")
    return periods


# FLOW SDC AND LOGS
def derate_pct(sdc):
    """Least global derate, in percent, over early and late, clock and data, cell and net, rise and fall."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "[" in line or line.rstrip().endswith("\\"):
            continue  # derates on named cells or nets
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"unreadable derate {line!r}") from None
        options = set(words[1:-1])
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        if len(sides) != 1:
            raise ReportError(f"derate without one of -early and -late: {line!r}")
        paths = [path for path in ("clock", "data") if f"-{path}" in options] or ["clock", "data"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]
        if "-cell_check" in options and not kinds:
            continue
        kinds = kinds or ["cell_delay", "net_delay"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in options] or ["rise", "fall"]
        for path in paths:
            for kind in kinds:
                for edge in edges:
                    factors[(sides[0], path, kind, edge)] = factor
    every = [(side, path, kind, edge) for side in ("early", "late") for path in ("clock", "data")
             for kind in ("cell_delay", "net_delay") for edge in ("rise", "fall")]
    missing = [key for key in every if key not in factors]
    if missing:
        raise ReportError(f"no derate for {' '.join(missing[0])}")
    spread = [(1.0 - factors[key]) if key[0] == "early" else (factors[key] - 1.0) for key in every]
    return round(100.0 * min(spread), 6)


def last_count(log, phrase, pattern):
    """The count in the last line of a log that holds phrase."""
    lines = [line for line in log.splitlines() if phrase in line]
    if not lines:
        raise ReportError(f"no '{phrase}' in the log")
    match = re.search(pattern, lines[-1])
    if not match:
        raise ReportError(f"unreadable line {lines[-1]!r}")
    return int(match.group(1))


def route_violations(log):
    return last_count(log, "Number of violations", r"Number of violations = (\d+)\.$")


def antenna_violations(log):
    return last_count(log, "ANT-0002", r"\] Found (\d+) net violations\.$")


def cell_usage(log):
    """Count and area of the final instances other than fill, tap and decap cells, from report_cell_usage."""
    lines = log.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError("no cell type report in the log")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\d+\.\d+)", line)
        if not match:
            raise ReportError(f"unreadable cell type line {line!r}")
        rows[match.group(1)] = (int(match.group(2)), float(match.group(3)))
        if match.group(1) == "Total":
            break
    total = rows.pop("Total", None)
    if total is None or not rows:
        raise ReportError("cell type report without its rows or total")
    if sum(count for count, _ in rows.values()) != total[0] or \
            abs(sum(area for _, area in rows.values()) - total[1]) > 0.01 * len(rows):
        raise ReportError("cell type rows do not add up to their total")
    counted = [row for name, row in rows.items() if not any(word in name.lower() for word in NOT_COUNTED)]
    return sum(count for count, _ in counted), sum(area for _, area in counted)


def total_power_mw(report):
    """Total power of report_power, after checking the clocks it was given."""
    periods = {}
    for line in report.splitlines():
        match = re.match(rf"(\S+)\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}", line)
        if match and match.group(1) in POWER_PERIODS_NS:
            periods[match.group(1)] = float(match.group(2))
    for clock, period in POWER_PERIODS_NS.items():
        if clock not in periods or abs(periods[clock] - period) > 0.01:
            raise ReportError(f"power report has {clock} at {periods.get(clock)} ns, not {period}")
    totals = [line for line in report.splitlines() if line.startswith("Total ")]
    if len(totals) != 1:
        raise ReportError("power report without one Total row")
    match = re.fullmatch(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%", totals[0].strip())
    if not match:
        raise ReportError(f"unreadable power row {totals[0]!r}")
    return 1e3 * float(match.group(4))


# FIGURES
def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def figures(work):
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN
    slow = read(reports / "timing_slow.rpt")
    fast = read(reports / "timing_fast.rpt")
    route_log = read(logs / "5_2_route.log")
    periods = [clock_periods(slow), clock_periods(fast)]
    cells, area = cell_usage(read(logs / "6_report.log"))
    return {
        "setup_slack_slow_ns": worst_slack(slow, "setup slack by path group"),
        "hold_slack_slow_ns": worst_slack(slow, "hold slack by path group"),
        "setup_slack_fast_ns": worst_slack(fast, "setup slack by path group"),
        "hold_slack_fast_ns": worst_slack(fast, "hold slack by path group"),
        "derate_pct": derate_pct(read(work / "results" / RUN / "6_final.sdc")),
        "fb_clock_mhz": min(1e3 / each["fb_clk"] for each in periods),
        "ref_clock_mhz": min(1e3 / each["ref_clk"] for each in periods),
        "route_violations": route_violations(route_log),
        "antenna_violations": antenna_violations(route_log),
        # every instance of the final layout but fill, tap and decap cells: logic, flip-flops,
        # clock tree, repair and port buffers, inverters and any antenna diodes
        "area_um2": area,
        "cells": cells,
        # tt_025C_1v80, ref and fb at 125 MHz (clk_logic 31.25 MHz), default switching activity
        "power_125_mw": total_power_mw(read(reports / "power_typical.rpt")),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)

    log = folder / "flow.log"
    with log.open("w") as output:
        run = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "flow", f"FLOW_WORK={work}"],
                             stdout=output, stderr=subprocess.STDOUT)
    if run.returncode:
        tail = "\n".join(log.read_text().splitlines()[-20:])
        print(f"the flow failed with exit code {run.returncode}, see {log}:\n{tail}", file=sys.stderr)
        return 1

    try:
        found = figures(work)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
