"""Trim register flow figures"""
import json
import math
import re
import sys
from pathlib import Path

# setup at the slow corner, hold at the fast one
SETUP_CORNER = "slow"
HOLD_CORNER = "fast"

# the corner report prints four decimals
ROUNDING_NS = 0.0002

RULE = re.compile(r"^=+$")
GROUP_HEADER = re.compile(r"^Group\s+Slack\s*$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)\s*$")

DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+\S")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")

ANTENNA_NET = re.compile(r"^Net: \S+\s*$")
ANTENNA_LINE = re.compile(
    r"^\s+(Pin:\s+\S+ \(\S+\)"
    r"|Layer: \S+"
    r"|(Partial|Cumulative) (side )?area ratio:\s+-?\d+(\.\d+)?"
    r"|Required ratio:\s+-?\d+(\.\d+)? \([A-Za-z ]+\)( \(VIOLATED\))?)\s*$"
)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class ReportError(Exception):
    """A report or log that is missing, or that holds no figure in the expected form."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def sections(text):
    """{title: lines} of a report made of sections, each a title between a rule of '=' and one of '-'."""
    lines = text.split("\n")
    found, title, index = {}, None, 0
    while index < len(lines):
        if RULE.match(lines[index]) and index + 2 < len(lines) and lines[index + 2].startswith("---"):
            title = lines[index + 1].strip()
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = []
            index += 3
            continue
        if title is not None:
            found[title].append(lines[index])
        index += 1
    return found


def group_slacks(lines, where):
    """{path group: worst slack} of a section of report_checks -format slack_only."""
    found, header = {}, False
    for line in lines:
        if GROUP_HEADER.match(line):
            header = True
        elif not line.strip() or set(line.strip()) == {"-"}:
            continue
        elif header and (match := GROUP.match(line)):
            found[match[1]] = float(match[2])
        else:
            raise ReportError(f"{where}: unparsed line '{line.strip()[:80]}'")
    if not found:
        raise ReportError(f"{where}: no path group")
    return found


def corner_slacks(corner_report):
    """{(corner, 'max' or 'min'): worst slack over its path groups} of the corner report."""
    found = {}
    for title, lines in sections(read(corner_report)).items():
        match = re.fullmatch(r"(\S+) report_checks -path_delay (max|min)", title)
        if not match:
            raise ReportError(f"{corner_report}: unknown section '{title}'")
        found[match[1], match[2]] = min(group_slacks(lines, f"{corner_report} ({title})").values())
    return found


def metric(metrics, name, path):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} has no number {name}")
    return float(value)


def load_metrics(path):
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def slacks(corner_report, metrics_file):
    """Worst setup slack at the slow corner and worst hold slack at the fast one, in ns.

    The worst of each over both corners must equal the one that the flow's metrics give.
    """
    found = corner_slacks(corner_report)
    metrics = load_metrics(metrics_file)
    chosen = {}
    for kind, delay, corner, name in (("setup", "max", SETUP_CORNER, "finish__timing__setup__ws"),
                                      ("hold", "min", HOLD_CORNER, "finish__timing__hold__ws")):
        if (corner, delay) not in found:
            raise ReportError(f"{corner_report} has no {kind} section for corner {corner}")
        worst = min(slack for (_, each), slack in found.items() if each == delay)
        overall = metric(metrics, name, metrics_file)
        if abs(worst - overall) > ROUNDING_NS:
            raise ReportError(f"{metrics_file}: {name} {overall} differs from the worst {kind} slack {worst} "
                              f"of {corner_report}")
        chosen[kind] = found[corner, delay]
    return chosen["setup"], chosen["hold"]


def last_count(log_file, pattern, what):
    counts = pattern.findall(read(log_file))
    if not counts:
        raise ReportError(f"{log_file} has no count of {what}")
    return int(counts[-1])


def drc_violations(drc_report, route_log):
    """Violations in the detailed router's last DRC report, which its log must count alike."""
    count, inside = 0, False
    for number, line in enumerate(read(drc_report).split("\n"), 1):
        if DRC_ENTRY.match(line):
            count, inside = count + 1, True
        elif inside and DRC_DETAIL.match(line):
            continue
        elif line.strip():
            raise ReportError(f"{drc_report}:{number}: unparsed line '{line.strip()[:80]}'")
    logged = last_count(route_log, DRC_COUNT, "routing violations")
    if logged != count:
        raise ReportError(f"{drc_report} lists {count} violations and {route_log} counts {logged}")
    return count


def antenna_violations(antenna_report, route_log):
    """Nets with a violated antenna ratio after routing, which the router's log must count alike."""
    nets, violated = 0, None
    for number, line in enumerate(read(antenna_report).split("\n"), 1):
        if ANTENNA_NET.match(line):
            nets += bool(violated)
            violated = False
        elif violated is not None and ANTENNA_LINE.match(line):
            violated = violated or line.rstrip().endswith("(VIOLATED)")
        elif line.strip():
            raise ReportError(f"{antenna_report}:{number}: unparsed line '{line.strip()[:80]}'")
    nets += bool(violated)
    logged = last_count(route_log, ANTENNA_COUNT, "antenna violations")
    if logged != nets:
        raise ReportError(f"{antenna_report} lists {nets} violating nets and {route_log} counts {logged}")
    return nets


def figures(reports, logs):
    """Every printed figure, from the flow's reports and logs folders."""
    reports, logs = Path(reports), Path(logs)
    metrics_file = logs / "6_report.json"
    setup, hold = slacks(reports / "6_corners.rpt", metrics_file)
    metrics = load_metrics(metrics_file)
    return {
        "flow_setup_slack_ns": setup,
        "flow_hold_slack_ns": hold,
        "flow_drc_violations": drc_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log"),
        "flow_antenna_violations": antenna_violations(reports / "drt_antennas.log", logs / "5_2_route.log"),
        "flow_cells": int(metric(metrics, "finish__design__instance__count__stdcell", metrics_file)),
        "flow_area_um2": metric(metrics, "finish__design__instance__area__stdcell", metrics_file),
    }


def main(argv):
    if len(argv) != 3:
        print("usage: report.py REPORTS LOGS", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
