"""Tuner flow figures"""
import json
import math
import sys
from pathlib import Path

from .measure import MeasureError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA gives a slack of about 1e30 where no path is constrained
NO_PATH = 1e29

FINAL_REPORT = "6_tuner.rpt"
DRC_REPORT = "5_route_drc.rpt"
ROUTE_METRICS = "5_2_route.json"
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRICS = ("detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def read_final(path):
    """Worst slack of each corner and check, and the count of unrouted nets.

    The report is the one that flow/final.tcl writes at the end of the flow.
    """
    slacks, unrouted = {}, None
    for line in read_text(path).splitlines():
        words = line.split()
        try:
            if len(words) == 4 and words[0] == "slack" and words[1] in CORNERS and words[2] in CHECKS:
                key = (words[1], words[2])
                if key in slacks:
                    raise MeasureError(f"{path} gives the {key[0]} {key[1]} slack twice")
                slacks[key] = float(words[3])
            elif len(words) == 2 and words[0] == "unrouted" and unrouted is None:
                unrouted = int(words[1])
            else:
                raise MeasureError(f"{path} has a line that is not read: {line!r}")
        except ValueError as error:
            raise MeasureError(f"{path} has a garbled number: {line!r}") from error
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"{path} has no slack for {', '.join(missing)}")
    for (corner, check), slack in slacks.items():
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise MeasureError(f"{path}: no {check} path is timed at {corner}")
    if unrouted is None or unrouted < 0:
        raise MeasureError(f"{path} has no count of unrouted nets")
    return slacks, unrouted


def worst_slack(slacks):
    """The least slack over every corner and check."""
    if not slacks:
        raise MeasureError("no slack to compare")
    return min(slacks.values())


def count_route_drc(path):
    """Violations in the detailed router's report, which is empty when there are none."""
    return sum(1 for line in read_text(path).splitlines() if line.startswith("violation type:"))


def read_route_metrics(path):
    """The detailed router's DRC count and the antenna violations after routing."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON: {error}") from error
    values = {}
    for name in (DRC_METRIC, *ANTENNA_METRICS):
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise MeasureError(f"{path} has no count {name}")
        values[name] = value
    return values[DRC_METRIC], max(values[name] for name in ANTENNA_METRICS)


def figures(reports, logs):
    """Worst slack in ns, and violations: routing DRC, antennas and unrouted nets."""
    slacks, unrouted = read_final(Path(reports) / FINAL_REPORT)
    drc = count_route_drc(Path(reports) / DRC_REPORT)
    drc_metric, antenna = read_route_metrics(Path(logs) / ROUTE_METRICS)
    if drc != drc_metric:
        raise MeasureError(f"the router's report lists {drc} violations and its metrics {drc_metric}")
    for (corner, check), slack in sorted(slacks.items()):
        print(f"flow: {corner} {check} slack {slack:.4f} ns", file=sys.stderr)
    print(f"flow: {drc} routing DRC, {antenna} antenna and {unrouted} unrouted", file=sys.stderr)
    return worst_slack(slacks), drc + antenna + unrouted


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m rebtune.flow REPORTS_DIR LOG_DIR", file=sys.stderr)
        return 1
    try:
        slack, violations = figures(*arguments)
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"slack_ns = {slack:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
