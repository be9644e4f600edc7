"""Figures of the sequencer's flow run."""

import argparse
import math
import re
import sys

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
SETUP_WARNING = re.compile(r"^Warning: There (is|are) \d+ .*$", re.MULTILINE)
TOOL_ERROR = re.compile(r"^(\[ERROR|Error)", re.MULTILINE)
VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
REPORT_LINE = re.compile(r"^(violation type: .+|\tsrcs: .*|\tbbox = \(.+\) on Layer \S+)$")
CELL_TOTAL = re.compile(r"^\s*Total\s+(\d+)\s+([\d.]+)\s*$", re.MULTILINE)
FILL_CELLS = re.compile(r"^\s*Fill cell\s+(\d+)\s+([\d.]+)\s*$", re.MULTILINE)
DESIGN_AREA = re.compile(r"^Design area ([\d.]+) um\^2 ([\d.]+)% utilization\.$", re.MULTILINE)


def worst_slack(text):
    """Return the worse of the setup and hold slack in an OpenSTA report, in ns."""
    if TOOL_ERROR.search(text):
        raise ValueError("the timing report holds an error")
    warning = SETUP_WARNING.search(text)
    if warning:
        raise ValueError(f"check_setup: {warning.group(0)}")

    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slacks:
            raise ValueError(f"two 'worst slack {kind}' lines")
        try:
            slack = float(value)
        except ValueError:
            raise ValueError(f"unreadable slack '{value}'") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise ValueError(f"no constrained path behind slack '{value}'")
        slacks[kind] = slack

    for kind in ("max", "min"):
        if kind not in slacks:
            raise ValueError(f"no 'worst slack {kind}' line")
    return min(slacks.values())


def route_violations(report, log):
    """Return the violation count of the detailed router's final report.

    The report is empty when the design is clean, so the count is checked
    against the router's own last count in its log.
    """
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if not REPORT_LINE.match(line):
            raise ValueError(f"unreadable line {number} in the router's report: {line!r}")
        if line.startswith("violation type:"):
            count += 1

    if ROUTE_DONE not in log:
        raise ValueError("the router's log does not show a finished detailed route")
    counts = VIOLATION_COUNT.findall(log)
    if not counts:
        raise ValueError("no violation count in the router's log")
    if int(counts[-1]) != count:
        raise ValueError(f"the router's report lists {count} violations and its log {counts[-1]}")
    return count


def cell_usage(text):
    """Return the cell count and area without fill, and the utilisation, from the final report."""
    total = CELL_TOTAL.search(text)
    area = DESIGN_AREA.search(text)
    if not total or not area:
        raise ValueError("no cell usage or design area in the final report")
    fill = FILL_CELLS.search(text)
    cells = int(total.group(1)) - (int(fill.group(1)) if fill else 0)
    return cells, float(area.group(1)), float(area.group(2))


def read(path):
    with open(path, encoding="utf-8") as handle:
        return handle.read()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="OpenSTA report at the slow corner")
    parser.add_argument("--fast", required=True, help="OpenSTA report at the fast corner")
    parser.add_argument("--route", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("--final-log", required=True, help="flow's final report log")
    args = parser.parse_args(argv)

    try:
        slow = worst_slack(read(args.slow))
        fast = worst_slack(read(args.fast))
        violations = route_violations(read(args.route), read(args.route_log))
        cells, area, utilisation = cell_usage(read(args.final_log))
    except (OSError, ValueError) as error:
        print(f"flow: {error}")
        return 1

    print(f"flow: {cells} cells without fill, {area:g} um^2, {utilisation:g}% of the core")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
