#!/usr/bin/env python3
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# OpenSTA gives 1e30 where nothing is timed
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def report_values(text):
    """Slacks and antenna count printed by flow/report.tcl, each exactly once."""
    names = [f"{check}_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")] + ["antenna_nets"]
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"{name} = {found[0]} is not a number")
        values[name] = float(found[0])
        if abs(values[name]) >= UNTIMED_NS:
            raise FlowError(f"{name} = {found[0]}: no path is timed")
    if not values["antenna_nets"].is_integer() or values["antenna_nets"] < 0:
        raise FlowError(f"antenna_nets = {values['antenna_nets']} is not a count")
    return values


def route_violations(text):
    """Violations in the detailed router's DRC report, which is empty when there are none."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and count == 0:
        raise FlowError("the routing DRC report holds no violation record but is not empty")
    return count


def drc_violations(text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report is not XML: {error}")
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError("the KLayout DRC report has no items")
    return len(root.findall("items/item"))


def figures(report, route, drc):
    values = report_values(report)
    violations = route_violations(route) + drc_violations(drc) + int(values["antenna_nets"])
    slacks = {corner: min(values[f"setup_{corner}_ns"], values[f"hold_{corner}_ns"]) for corner in CORNERS}
    return violations, slacks


def main():
    if len(sys.argv) != 4:
        print("usage: seqflow.py REPORT_LOG ROUTE_DRC DRC_LYRDB", file=sys.stderr)
        return 1
    try:
        texts = [Path(name).read_text() for name in sys.argv[1:]]
        violations, slacks = figures(*texts)
    except (OSError, FlowError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
