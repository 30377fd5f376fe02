"""Figures of the self-test controller's OpenROAD flow, read from its own reports."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class ReportError(Exception):
    pass


def table_rows(text, column):
    """Values of one column of every markdown table in text whose header names it."""
    values = []
    header = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set(line) <= set("|-: "):
            continue
        if column in header:
            values.append(cells[header.index(column)])
    return values


def shortest_period(path):
    values = table_rows(Path(path).read_text(), "shortest pass (ns)")
    if not values:
        raise ReportError(f"{path}: no 'shortest pass (ns)' column")
    try:
        return min(float(value) for value in values)
    except ValueError as error:
        raise ReportError(f"{path}: unreadable shortest pass: {error}")


def route_violations(text):
    """Detailed-route DRC markers and antenna nets from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics: no count under {key}")
        total += value
    return total


def drc_violations(text):
    """KLayout's marker count of the final GDS, one integer."""
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise ReportError(f"DRC count: not a count: {text.strip()[:40]!r}")
    return int(text)


def derate_pct(text):
    """The smaller of the early and late derates in the SDC that the timer wrote back, in percent."""
    early, late = [], []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        numbers = [word for word in words[1:] if re.fullmatch(r"[0-9.]+", word)]
        if len(numbers) != 1 or ("-early" in words) == ("-late" in words):
            raise ReportError(f"SDC: unreadable derate: {line.strip()}")
        (early if "-early" in words else late).append(float(numbers[0]))
    if not early or not late:
        raise ReportError("SDC: no early and late derate")
    return 100 * min(1 - max(early), min(late) - 1)


def worst_slacks(text):
    """{(corner, 'setup' or 'hold'): worst slack in ns} over every path in an OpenSTA path report."""
    worst = {}
    blocks = re.split(r"^Startpoint: ", text, flags=re.MULTILINE)[1:]
    for number, block in enumerate(blocks, 1):
        kind = re.search(r"^Path Type: (max|min)\s*$", block, re.MULTILINE)
        corner = re.search(r"^Corner: (\S+)\s*$", block, re.MULTILINE)
        slack = re.search(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)\s*$", block, re.MULTILINE)
        if not (kind and corner and slack):
            raise ReportError(f"path {number}: no path type, corner or slack")
        key = (corner.group(1), "setup" if kind.group(1) == "max" else "hold")
        worst[key] = min(worst.get(key, float("inf")), float(slack.group(1)))
    return worst


def one_file(work, pattern):
    found = sorted(Path(work).glob(pattern))
    if len(found) != 1:
        raise ReportError(f"{work}: {len(found)} files match {pattern}")
    return found[0]


def flow_figures(work):
    route = one_file(work, "logs/*/*/*/5_2_route.json")
    drc = one_file(work, "reports/*/*/*/6_drc_count.rpt")
    sdc = one_file(work, "results/*/*/*/6_final.sdc")
    paths = one_file(work, "reports/*/*/*/6_finish_corners.rpt")
    figures = {
        "violations": route_violations(route.read_text()) + drc_violations(drc.read_text()),
        "derate_pct": derate_pct(sdc.read_text()),
    }
    slacks = worst_slacks(paths.read_text())
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise ReportError(f"{paths}: no {check} path at the {corner} corner")
            figures[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    period = commands.add_parser("period", help="the macro's shortest cycle in ns")
    period.add_argument("record")
    report = commands.add_parser("report", help="figures of a finished flow")
    report.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        if args.command == "period":
            print(f"{shortest_period(args.record):g}")
        else:
            figures = flow_figures(args.work)
            for name, value in figures.items():
                print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    except (ReportError, OSError) as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
