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
    parser.add_argument("figure", choices=["violations", "slack"])
    parser.add_argument("file", help="the DRC report, or the timing log of slack.tcl")
    parser.add_argument("route_log", nargs="?", help="the detailed routing log, for violations")
    args = parser.parse_args(argv)
    try:
        if args.figure == "violations":
            if not args.route_log:
                raise BadReport("violations needs the routing log too")
            value = route_violations(read(args.file)) + antenna_violations(read(args.route_log))
        else:
            value = worst_slack(read(args.file))
    except BadReport as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
