"""Figures of the controller's flow run"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

ROUTE_METRIC = "detailedroute__route__drc_errors"

UNIT_LINE = re.compile(r"^\s*time\s+(\S+)\s*$", re.MULTILINE)
PATH_TYPE = re.compile(r"^\s*Path Type:\s*(\S+)\s*$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)\s*$")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def route_violations(metrics_path, drc_path):
    """Return the final detailed-route violation count, checked against the DRC report."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FigureError(f"{metrics_path} has no {ROUTE_METRIC}")

    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{metrics_path} gives {ROUTE_METRIC} = {count!r}")

    # Count the entries that the router wrote for its last iteration
    listed = sum(1 for line in read_text(drc_path).splitlines()
                 if line.startswith("violation type:"))
    if listed != count:
        raise FigureError(f"{metrics_path} gives {count} violations but {drc_path} lists {listed}")
    return count


def read_slack(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: slack {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: slack {text!r} is not finite")
    return value


def path_slacks(text, where):
    """Return (path type, slack) for every path of a report_checks listing."""
    paths = []
    for number, block in enumerate(re.split(r"^Startpoint:", text, flags=re.MULTILINE)[1:], 1):
        kinds = []
        slacks = []
        for line in block.splitlines():
            kind = PATH_TYPE.match(line)
            if kind:
                kinds.append(kind.group(1))
            slack = SLACK_LINE.match(line)
            if slack:
                slacks.append((read_slack(slack.group(1), where), slack.group(2)))
        if len(kinds) != 1 or kinds[0] not in ("max", "min") or len(slacks) != 1:
            raise FigureError(f"{where}: path {number} has no single path type and slack")

        # Reject a slack whose sign disagrees with its verdict
        value, verdict = slacks[0]
        if (verdict == "MET") != (value >= 0):
            raise FigureError(f"{where}: path {number} has slack {value} marked {verdict}")
        paths.append((kinds[0], value))
    return paths


def worst_slacks(report_path):
    """Return the worst setup and hold slack (ns) of one corner's timing report."""
    text = read_text(report_path)

    units = UNIT_LINE.findall(text)
    if units != ["1ns"]:
        raise FigureError(f"{report_path}: time unit {units or 'missing'}, expected 1ns")

    paths = path_slacks(text, report_path)
    worst = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        slacks = [value for path_kind, value in paths if path_kind == kind]
        if not slacks:
            raise FigureError(f"{report_path}: no {kind} paths")
        worst[check] = min(slacks)
    return worst


def corner_argument(text):
    corner, separator, path = text.partition("=")
    if not separator or not re.fullmatch(r"[a-z]+", corner) or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=REPORT, got {text!r}")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a flow run.")
    parser.add_argument("--route-metrics", required=True, help="metrics JSON of the detailed route")
    parser.add_argument("--drc-report", required=True, help="DRC report of the detailed route")
    parser.add_argument("--timing", required=True, action="append", type=corner_argument,
                        metavar="CORNER=REPORT", help="timing report of one corner")
    arguments = parser.parse_args(argv)
    corners = [corner for corner, _ in arguments.timing]
    if len(set(corners)) != len(corners):
        parser.error(f"a corner is given twice: {' '.join(corners)}")

    # Read every figure before printing any
    try:
        lines = [f"route_violations = {route_violations(arguments.route_metrics, arguments.drc_report)}"]
        for corner, report in arguments.timing:
            worst = worst_slacks(report)
            lines.append(f"setup_slack_{corner}_ns = {worst['setup']:.4f}")
            lines.append(f"hold_slack_{corner}_ns = {worst['hold']:.4f}")
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
