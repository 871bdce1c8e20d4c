"""Figures of the sequencer's OpenROAD run: routing violations and worst slack at each corner."""

import argparse
import json
import re
import sys
from pathlib import Path

# Detailed routing's DRC count, and the nets that break the antenna rule after it
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


class ReportError(ValueError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise ReportError(f"{path} is empty")
    return text


def route_violations(text):
    """Sum of the counts under ROUTE_KEYS in the route step's metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are garbled: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a table")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics hold no count for {key}")
        total += value
    return total


def path_slacks(text):
    """(path type, slack) of every path in an OpenSTA report_checks listing, in its own units."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)
    if blocks[0].strip():
        raise ReportError(f"report does not start with a path: {blocks[0].strip().splitlines()[0]!r}")
    found = []
    for number, block in enumerate(blocks[1:], 1):
        types = PATH_TYPE.findall(block)
        slacks = SLACK.findall(block)
        if len(types) != 1 or len(slacks) != 1:
            raise ReportError(f"path {number} has {len(types)} path types and {len(slacks)} slacks")
        value, verdict = float(slacks[0][0]), slacks[0][1]
        if (verdict == "MET" and value < 0) or (verdict == "VIOLATED" and value > 0):
            raise ReportError(f"path {number} reads {value} but says {verdict}")
        found.append((types[0], value))
    return found


def worst_slack(text):
    """Smallest slack over max (setup, recovery) and min (hold, removal) paths; both must be there."""
    found = path_slacks(text)
    for kind in ("max", "min"):
        if not any(path_type == kind for path_type, _ in found):
            raise ReportError(f"report holds no {kind} path")
    return min(value for _, value in found)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics of the detailed routing step (JSON)")
    parser.add_argument("--slow", required=True, help="report_checks at the slow corner, in ns")
    parser.add_argument("--fast", required=True, help="report_checks at the fast corner, in ns")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read_text(args.route))
        slow = worst_slack(read_text(args.slow))
        fast = worst_slack(read_text(args.fast))
    except ReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
