#!/usr/bin/env python3
"""Violations and worst slacks of the sar_cal flow run, as figures for the sign-off."""
import argparse
import json
import math
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = Path("ihp-sg13g2") / "sar_cal" / "base"
CORNERS = {"slow": "slack_slow_ns", "fast": "slack_fast_ns"}


class FlowError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from error


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


NUMBER = r"-?\d+(?:\.\d+)?"
POINT = rf"\(\s*{NUMBER},\s*{NUMBER}\s*\)"
MARKER_START = re.compile(r"violation type: \S.*")
MARKER_DETAIL = re.compile(r"\s+(srcs:.*|comment:.*)")
MARKER_END = re.compile(rf"\s+bbox = {POINT} - {POINT} on Layer \S+")


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def route_violations(path, expected):
    """Markers in the DRC report of detailed routing, which must match the router's own count."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error

    # A clean route leaves the report empty, so an empty report only reads as clean when the
    # router's metric is zero too. Every line must belong to a marker, so that a reformatted
    # report fails instead of counting as empty.
    markers = 0
    open_marker = False
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        if MARKER_START.fullmatch(line) and not open_marker:
            open_marker = True
        elif MARKER_DETAIL.fullmatch(line) and open_marker:
            pass
        elif MARKER_END.fullmatch(line) and open_marker:
            open_marker = False
            markers += 1
        else:
            raise FlowError(f"{path}:{number}: unparsed line {line!r}")
    if open_marker:
        raise FlowError(f"{path}: the last marker has no bbox line")

    if markers != expected:
        raise FlowError(f"{path}: the report and detailedroute__route__drc_errors disagree ({markers} against {expected} markers)")
    return markers


def drc_items(path):
    """Markers in KLayout's report database of the final GDS."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def figures(work):
    logs = work / "logs" / RUN
    reports = work / "reports" / RUN

    # Violations are the routing markers, the nets that still break the antenna rule after
    # the router's repair, and the markers of the kit's DRC deck on the GDS.
    route_path = logs / "5_2_route.json"
    route_metrics = read_json(route_path)
    routing = route_violations(reports / "5_route_drc.rpt", count(route_metrics, "detailedroute__route__drc_errors", route_path))
    antenna = count(route_metrics, "detailedroute__antenna__violating__nets", route_path)
    found = {"violations": routing + antenna + drc_items(reports / "6_drc.lyrdb")}

    finish = read_json(logs / "6_report.json")
    for corner, name in CORNERS.items():
        setup = metric(finish, f"finish__timing__setup__ws__corner:{corner}", logs / "6_report.json")
        hold = metric(finish, f"finish__timing__hold__ws__corner:{corner}", logs / "6_report.json")
        found[name] = min(setup, hold)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow", help="the flow's work folder")
    parser.add_argument("--no-run", action="store_true", help="read a finished run instead of running the flow")
    arguments = parser.parse_args(argv)

    # The flow's own log is kept out of our output, because its lines could read as figures.
    if not arguments.no_run:
        run = subprocess.run([str(ROOT / "flow" / "run_flow.sh")], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if run.returncode:
            print("\n".join(run.stdout.splitlines()[-30:]), file=sys.stderr)
            print(f"flow_figures: the flow stopped with status {run.returncode}", file=sys.stderr)
            return 1

    try:
        found = figures(arguments.work)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {found['violations']}")
    for name in CORNERS.values():
        print(f"{name} = {found[name]:.6g}")
    if not arguments.no_run:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"flow cpu time {usage.ru_utime + usage.ru_stime:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
