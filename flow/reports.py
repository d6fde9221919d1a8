"""Readers of the divider flow's reports. Each raises ReportError where a report is missing, cut
short or holds a line that it does not know, so that no figure comes from a run that failed."""

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


def last_count(pattern, text, where):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"{where}: no line matches '{pattern}'")
    return int(found[-1])


# DETAILED ROUTING

ROUTE_MARKER = re.compile(r"^violation type: \S.*$")
ROUTE_DETAIL = re.compile(r"^\s+(srcs:.*|bbox = \(.*\) on Layer \S+|comment:.*)$")


def route_violations(report, log):
    """Markers in the router's DRC report, which must agree with the count that closes its log."""
    markers = 0
    for index, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if ROUTE_MARKER.match(line):
            markers += 1
        elif not ROUTE_DETAIL.match(line):
            raise ReportError(f"route DRC report line {index}: unknown '{line.strip()}'")
    if "Complete detail routing" not in log:
        raise ReportError("route log: detailed routing did not complete")
    logged = last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, "route log")
    if logged != markers:
        raise ReportError(f"route log counts {logged} violations, its report {markers}")
    return markers


def antenna_violations(log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    return last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, "route log")


# KLAYOUT DRC

def drc_violations(lyrdb, log):
    """Items in KLayout's report database, which must agree with the total in its log."""
    try:
        root = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("DRC report: no items section")
    count = len(items.findall("item"))
    logged = last_count(r"^Number of DRC errors: (\d+)$", log, "DRC log")
    if logged != count:
        raise ReportError(f"DRC log counts {logged} errors, its report {count}")
    return count


# TIMING

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")


def section(text, start, end, where):
    if start not in text:
        raise ReportError(f"{where}: no '{start}' section")
    body = text.split(start, 1)[1]
    if end not in body:
        raise ReportError(f"{where}: '{start}' section cut short")
    return body.split(end, 1)[0]


def timing(text, corner):
    """Worst setup and hold slack in ns at one corner. check_setup must find nothing: an unclocked
    register or an unconstrained endpoint would leave paths out of the slack."""
    where = f"timing report {corner}"
    problems = section(text, "== check_setup\n", "== end check_setup", where).strip()
    if problems:
        raise ReportError(f"{where}: check_setup found {problems.splitlines()[0]}")
    slack = {}
    for line in section(text, f"== slack {corner}\n", "== end slack", where).splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match or match.group(1) in slack:
            raise ReportError(f"{where}: unknown line '{line.strip()}'")
        slack[match.group(1)] = number(match.group(2), where)
    if set(slack) != {"max", "min"}:
        raise ReportError(f"{where}: setup or hold slack missing")
    return slack["max"], slack["min"]
