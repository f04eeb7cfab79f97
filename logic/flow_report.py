"""Figures of the routed control block, read from what `make flow` left in build/flow."""

import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import MeasureError, emit  # noqa: E402

STEP = Path("ihp-sg13g2", "touwave_ctrl", "base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SOURCES = ("touwave_ctrl.sv", "touwave_ctrl.sdc", "config.mk", "tracks.tcl", "fastroute.tcl",
           "post_cts.tcl", "corner_slack.tcl")
SLACK_LINE = re.compile(r"(\S+) (\S+) slack (\S+)")
UNTIMED_NS = 1e6


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise MeasureError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{path}: {key} is {value!r}, not a number")
        values[key] = value
    return values


def corner_slacks(path):
    """(corner, check) -> worst slack in ns, from the report that corner_slack.tcl writes."""
    slacks = {}
    for line in read_text(path).splitlines():
        if not line.startswith(tuple(f"{corner} " for corner in CORNERS)):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match.group(2) not in CHECKS:
            raise MeasureError(f"{path}: cannot read {line!r}")
        corner, check, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"{path}: slack {value!r} is not a number") from None
        # The timer gives an endless slack (1e30) where it timed no path.
        if not math.isfinite(slack) or abs(slack) > UNTIMED_NS:
            raise MeasureError(f"{path}: {corner} {check} slack is {value}, so no path was timed")
        if (corner, check) in slacks:
            raise MeasureError(f"{path}: {corner} {check} slack is given twice")
        slacks[corner, check] = slack
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slacks:
                raise MeasureError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def drc_count(path):
    """Violations listed in the detailed router's report (empty when clean)."""
    return sum(line.lstrip().startswith("violation type:") for line in read_text(path).splitlines())


def read_flow(work_home, logic=None):
    """name -> figure of the routed block under work_home."""
    work_home = Path(work_home)
    reports = work_home / "reports" / STEP
    logs = work_home / "logs" / STEP
    results = work_home / "results" / STEP

    for name in ("1_2_yosys.v", "6_final.v", "6_final.odb"):
        if not (results / name).is_file():
            raise MeasureError(f"{results / name}: missing, so the flow did not finish")

    final = read_metrics(logs / "6_report.json", ["finish__design__die__area",
                                                  "finish__design__instance__area__stdcell",
                                                  "finish__design__instance__count__stdcell"])

    # Reports older than the RTL or the flow's own scripts stand for another
    # design, so they are refused rather than read.
    if logic is not None:
        finished = (logs / "6_report.json").stat().st_mtime
        for name in SOURCES:
            source = Path(logic) / name
            if source.is_file() and source.stat().st_mtime > finished:
                raise MeasureError(f"{source} is newer than the flow's final report: run make flow")

    slacks = corner_slacks(reports / "6_corner_slack.rpt")

    route = read_metrics(logs / "5_2_route.json", ["detailedroute__route__drc_errors",
                                                   "detailedroute__antenna__violating__nets"])
    listed = drc_count(reports / "5_route_drc.rpt")
    drc = route["detailedroute__route__drc_errors"]
    if listed != drc:
        raise MeasureError(f"the router's report lists {listed} violations, its metrics {drc}")
    antenna = route["detailedroute__antenna__violating__nets"]

    figures = {
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
    }
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    figures.update({
        "violations": drc + antenna,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "area_um2": final["finish__design__die__area"],
        "cell_area_um2": final["finish__design__instance__area__stdcell"],
        "cells": final["finish__design__instance__count__stdcell"],
    })
    return figures


def main():
    work_home = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flow"
    try:
        figures = read_flow(work_home, ROOT / "logic")
    except MeasureError as error:
        sys.exit(f"flow_report: {error}")
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
