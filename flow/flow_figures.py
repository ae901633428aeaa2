import argparse
import math
import re
import sys
from pathlib import Path

# OpenSTA reports a design with no constrained path as a slack of 1e30.
NO_PATH_SLACK = 1e20

DRC_RECORD = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = )")
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


# SLACK
def read_slack(path):
    """Corner name, setup and hold slack in ns from one corner's slack report."""
    entries = {}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in ("corner", "setup", "hold"):
            raise ReportError(f"{path}: unexpected line {line!r}")
        if fields[0] in entries:
            raise ReportError(f"{path}: {fields[0]} given twice")
        entries[fields[0]] = fields[1]

    missing = {"corner", "setup", "hold"} - entries.keys()
    if missing:
        raise ReportError(f"{path}: no {', '.join(sorted(missing))}")

    slacks = {}
    for check in ("setup", "hold"):
        try:
            value = float(entries[check])
        except ValueError:
            raise ReportError(f"{path}: {check} slack {entries[check]!r} is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_SLACK:
            raise ReportError(f"{path}: {check} slack {entries[check]} means no constrained path")
        slacks[check] = value
    return entries["corner"], slacks["setup"], slacks["hold"]


def worst_slack(paths):
    corners = [read_slack(path) for path in paths]
    names = [corner[0] for corner in corners]
    if len(set(names)) != len(names):
        raise ReportError(f"corner given twice: {names}")
    return min(corner[1] for corner in corners), min(corner[2] for corner in corners)


# ROUTING
def count_drc(path):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in read_text(path).splitlines():
        if DRC_RECORD.match(line):
            count += 1
        elif line.strip() and not DRC_DETAIL.match(line):
            raise ReportError(f"{path}: unexpected line {line!r}")
    return count


def final_route_count(path):
    """Violations after the router's last iteration, as its log gives them."""
    count = None
    done = False
    for line in read_text(path).splitlines():
        match = ROUTE_COUNT.match(line)
        if match:
            count = int(match.group(1))
            done = False
        elif ROUTE_DONE.match(line):
            done = True
    if count is None or not done:
        raise ReportError(f"{path}: the detailed route did not complete")
    return count


def violations(drc_report, route_log):
    # An empty report is also what a router that never wrote one leaves, so the
    # count is only taken when the router's log agrees with it.
    listed = count_drc(drc_report)
    logged = final_route_count(route_log)
    if listed != logged:
        raise ReportError(f"{drc_report} lists {listed} violations and {route_log} gives {logged}")
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slack", nargs="+", required=True, help="slack report of each corner")
    parser.add_argument("--drc", required=True, help="detailed route DRC report")
    parser.add_argument("--route-log", required=True, help="detailed route log")
    args = parser.parse_args(argv)

    try:
        setup, hold = worst_slack(args.slack)
        count = violations(args.drc, args.route_log)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.6g}")
    print(f"hold_slack_ns = {hold:.6g}")
    print(f"violations = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
