#!/usr/bin/env python3
"""Figures of the mb_sar flow read from its reports: violations left after routing, and the worst slack at one
corner."""

import argparse
import math
import re
import sys
from pathlib import Path


class BadReport(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BadReport(f"{path} is missing")
    return path.read_text()


def route_violations(text):
    """Violations in a detailed-routing DRC report; the router writes the report empty when routing is clean."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type"):
            count += 1
        elif line.strip() and not line.startswith((" ", "\t")) and not re.match(r"^(srcs|bbox|comment)\b", line):
            raise BadReport(f"unexpected line in the DRC report: {line!r}")
    return count


def antenna_violations(text):
    """Nets that break the antenna rule at the router's last check, from the routing log."""
    found = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, re.MULTILINE)
    if not found:
        raise BadReport("the routing log holds no antenna check")
    return int(found[-1])


def die_area_um2(text):
    """Die area of a DEF, from its DIEAREA rectangle and database units."""
    units = re.findall(r"^UNITS DISTANCE MICRONS (\d+) ;$", text, re.MULTILINE)
    boxes = re.findall(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", text, re.MULTILINE)
    if len(units) != 1 or len(boxes) != 1:
        raise BadReport("the DEF holds no single DIEAREA rectangle and unit")
    x0, y0, x1, y1 = map(int, boxes[0])
    if x1 <= x0 or y1 <= y0:
        raise BadReport("the DEF's die is empty")
    return (x1 - x0) * (y1 - y0) / int(units[0]) ** 2


def worst_slack(text):
    """The smaller of the worst setup and worst hold slack that slack.tcl printed, in ns."""
    values = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_ns = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BadReport(f"the timing log holds {len(found)} {kind}_ns lines, not one")
        try:
            values[kind] = float(found[0])
        except ValueError:
            values[kind] = math.nan
        if not math.isfinite(values[kind]):
            raise BadReport(f"the {kind} slack {found[0]!r} is not a finite number")
    return min(values.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["violations", "slack", "area"])
    parser.add_argument("file", help="the DRC report, the timing log of slack.tcl, or the final DEF")
    parser.add_argument("route_log", nargs="?", help="the detailed routing log, for violations")
    args = parser.parse_args(argv)
    try:
        if args.figure == "violations":
            if not args.route_log:
                raise BadReport("violations needs the routing log too")
            value = route_violations(read(args.file)) + antenna_violations(read(args.route_log))
        elif args.figure == "slack":
            value = worst_slack(read(args.file))
        else:
            value = round(die_area_um2(read(args.file)), 1)
    except BadReport as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
