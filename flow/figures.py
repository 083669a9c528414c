#!/usr/bin/env python3
# ------------------------------------------------------------------------
# figures.py    routing violations and worst slacks of the flow's reports
# ------------------------------------------------------------------------
"""Read the reports of the routed calibration FSM and print

    violations = N
    setup_slack_ns = X
    hold_slack_ns = Y

Usage: figures.py REPORT DRC_REPORT ROUTE_LOG

REPORT is what flow/report.tcl wrote; DRC_REPORT is the detailed router's
final violation list (5_route_drc.rpt) and ROUTE_LOG its log
(5_2_route.log). violations is the router's count plus check_antennas'
violating nets. The slacks are the worst over the slow and the fast
corner, in ns. Any missing file, section or figure, or a line that does
not read, raises ReportError, and the script exits non-zero.
"""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
HEADER = re.compile(r"^### (.+)$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
FOUND = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$")


class ReportError(Exception):
    """A report is missing, incomplete or unreadable."""


def number(text, what):
    """A finite float from text."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def sections(report):
    """{name: text} of the '### name' sections of report.tcl's report."""
    if not report.rstrip().endswith("report complete"):
        raise ReportError("the report does not end with 'report complete'")
    parts = HEADER.split(report)
    if parts[0].strip():
        raise ReportError("text ahead of the first section")
    found = {}
    for name, text in zip(parts[1::2], parts[2::2]):
        name = name.strip()
        if name in found:
            raise ReportError(f"section '{name}' appears twice")
        found[name] = text
    return found


def section(found, name):
    if name not in found:
        raise ReportError(f"section '{name}' is missing")
    return found[name]


def path_slacks(text, side, corner):
    """Slacks of the paths of one report_checks section, each checked to be
    of that side and corner."""
    if "No paths found" in text:
        raise ReportError(f"{side} {corner}: no paths found")
    paths = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if paths[0].strip():
        raise ReportError(f"{side} {corner}: text ahead of the first path")
    slacks = []
    for path in paths[1:]:
        kinds = re.findall(r"^Path Type: (\S+)\s*$", path, re.M)
        corners = re.findall(r"^Corner: (\S+)\s*$", path, re.M)
        if kinds != [side]:
            raise ReportError(f"{side} {corner}: a path of type {kinds}")
        if corners != [corner]:
            raise ReportError(f"{side} {corner}: a path at corner {corners}")
        lines = [line for line in path.splitlines() if "slack (" in line]
        if len(lines) != 1:
            raise ReportError(f"{side} {corner}: a path with {len(lines)} slack lines")
        match = SLACK.match(lines[0])
        if not match:
            raise ReportError(f"{side} {corner}: unread slack line '{lines[0].strip()}'")
        value = number(match.group(1), f"{side} {corner} slack")
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{side} {corner}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{side} {corner}: no path")
    return slacks


def worst_slack(found, side):
    """Worst slack of one side ('max' for setup, 'min' for hold) over both
    corners."""
    return min(min(path_slacks(section(found, f"{side} {corner}"), side, corner))
               for corner in CORNERS)


def unannotated(text, corner):
    """Names of the drivers that report_parasitic_annotation lists as
    unannotated; a partly annotated driver raises."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    counts = {}
    names = []
    kind = None
    for line in lines:
        match = FOUND.match(line)
        if match:
            kind = match.group(2)
            if kind in counts:
                raise ReportError(f"parasitics {corner}: two '{kind}' counts")
            counts[kind] = int(match.group(1))
        elif kind == "unannotated":
            names.append(line)
        else:
            raise ReportError(f"parasitics {corner}: unread line '{line}'")
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise ReportError(f"parasitics {corner}: counts missing")
    if counts["partially unannotated"]:
        raise ReportError(f"parasitics {corner}: {counts['partially unannotated']} drivers partly annotated")
    if len(names) != counts["unannotated"]:
        raise ReportError(f"parasitics {corner}: {counts['unannotated']} unannotated, {len(names)} named")
    return names


def check_annotation(found):
    """Every driver with a load is annotated at both corners. The timer
    escapes brackets in one list and not in the other."""
    dangling = {line.strip().replace("\\", "") for line in section(found, "dangling").splitlines()
                if line.strip()}
    for corner in CORNERS:
        for name in unannotated(section(found, f"parasitics {corner}"), corner):
            if name.replace("\\", "") not in dangling:
                raise ReportError(f"parasitics {corner}: {name} drives a load and is not annotated")


def check_setup(found):
    """check_setup -verbose says nothing for a fully constrained design."""
    text = section(found, "check_setup").strip()
    if text:
        raise ReportError(f"check_setup: {text.splitlines()[0]}")


def antenna_count(found):
    lines = [line.strip() for line in section(found, "antenna").splitlines() if line.strip()]
    if len(lines) != 2 or lines[1] != "report complete":
        raise ReportError("antenna: the section is not one count and the closing line")
    match = re.fullmatch(r"antenna_violations = (\d+)", lines[0])
    if not match:
        raise ReportError(f"antenna: unread line '{lines[0]}'")
    return int(match.group(1))


def drc_count(report):
    """Violations in the detailed router's list: each is a 'violation type:'
    line followed by its indented srcs and bbox lines."""
    count = 0
    for line in report.splitlines():
        if line.startswith("violation type: "):
            count += 1
        elif line.startswith("\t") and count and line.strip().split(" ")[0] in ("srcs:", "bbox"):
            continue
        elif line.strip():
            raise ReportError(f"drc report: unread line '{line.strip()}'")
    return count


def route_log_count(log):
    """The router's own count at its last iteration."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("route log: no 'Number of violations' line")
    return int(counts[-1])


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def figures(report, drc_report, route_log):
    """(violations, setup slack, hold slack) from the three texts."""
    found = sections(report)
    check_annotation(found)
    check_setup(found)
    drc = drc_count(drc_report)
    logged = route_log_count(route_log)
    if drc != logged:
        raise ReportError(f"the drc report lists {drc} violations, the route log counts {logged}")
    violations = drc + antenna_count(found)
    return violations, worst_slack(found, "max"), worst_slack(found, "min")


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py REPORT DRC_REPORT ROUTE_LOG", file=sys.stderr)
        return 2
    try:
        violations, setup, hold = figures(*(read(path) for path in argv))
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
