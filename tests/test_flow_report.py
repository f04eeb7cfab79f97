"""Tests of the flow bench's report reader on small excerpts of the flow's reports."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from logic.flow_report import STEP, read_flow
from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def work_home(tmp_path, slack="corner_slack.rpt", drc="route_drc_clean.rpt", route="route.json",
              report="report.json", netlists=("1_2_yosys.v", "6_final.v", "6_final.odb")):
    """A WORK_HOME laid out as the flow leaves it, from the case files named."""
    reports = tmp_path / "reports" / STEP
    logs = tmp_path / "logs" / STEP
    results = tmp_path / "results" / STEP
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    for case, target in ((slack, reports / "6_corner_slack.rpt"), (drc, reports / "5_route_drc.rpt"),
                         (route, logs / "5_2_route.json"), (report, logs / "6_report.json")):
        if case is not None:
            shutil.copy(CASES / case, target)
    for name in netlists:
        (results / name).write_text("module touwave_ctrl;\nendmodule\n")
    return tmp_path


# ---------------------------------------------------------------- figures

def test_clean_block_figures(tmp_path):
    figures = read_flow(work_home(tmp_path))
    assert figures["setup_slack_ns"] == pytest.approx(1.6385)
    assert figures["hold_slack_ns"] == pytest.approx(0.1282)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.8566)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3822)
    assert figures["violations"] == 0
    assert figures["area_um2"] == pytest.approx(11158.8)
    assert figures["cell_area_um2"] == pytest.approx(1696.46)
    assert figures["cells"] == 95


def test_worse_corner_is_taken(tmp_path):
    figures = read_flow(work_home(tmp_path, slack="corner_slack_negative.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(-0.214)
    assert figures["setup_slack_slow_ns"] == pytest.approx(1.6385)


def test_violations_add_drc_and_antenna(tmp_path):
    figures = read_flow(work_home(tmp_path, drc="route_drc.rpt", route="route_violations.json"))
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["violations"] == 3


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("case, message", [
    ({"slack": "corner_slack_no_fast_hold.rpt"}, "no hold slack at the fast corner"),
    ({"slack": "corner_slack_not_numeric.rpt"}, "'n/a' is not a number"),
    ({"slack": "corner_slack_untimed.rpt"}, "no path was timed"),
    ({"slack": "corner_slack_garbled.rpt"}, "cannot read 'fast setup slak 1.8566'"),
    ({"slack": "route.json"}, "no setup slack at the slow corner"),
    ({"route": "route_no_antenna.json"}, "no detailedroute__antenna__violating__nets"),
    ({"route": "corner_slack.rpt"}, "not JSON"),
    ({"drc": "route_drc.rpt"}, "lists 2 violations, its metrics 0"),
    ({"slack": None}, "6_corner_slack.rpt: cannot read"),
    ({"drc": None}, "5_route_drc.rpt: cannot read"),
    ({"report": None}, "6_report.json: cannot read"),
    ({"netlists": ("1_2_yosys.v", "6_final.odb")}, "6_final.v: missing"),
])
def test_refused(tmp_path, case, message):
    with pytest.raises(MeasureError, match=message):
        read_flow(work_home(tmp_path, **case))


def test_reports_older_than_rtl(tmp_path):
    home = work_home(tmp_path / "flow")
    logic = tmp_path / "logic"
    logic.mkdir()
    rtl = logic / "touwave_ctrl.sv"
    rtl.write_text("module touwave_ctrl;\nendmodule\n")
    finished = (home / "logs" / STEP / "6_report.json").stat().st_mtime
    os.utime(rtl, (finished + 10, finished + 10))
    with pytest.raises(MeasureError, match="newer than the flow's final report"):
        read_flow(home, logic)
    os.utime(rtl, (finished - 10, finished - 10))
    assert read_flow(home, logic)["violations"] == 0


# ---------------------------------------------------------------- the command

def run_bench(home):
    return subprocess.run([sys.executable, str(ROOT / "logic" / "flow_report.py"), str(home)],
                          capture_output=True, text=True, check=False)


def test_command_prints_figures(tmp_path):
    result = run_bench(work_home(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "setup_slack_ns = 1.6385" in lines
    assert "hold_slack_ns = 0.1282" in lines
    assert "violations = 0" in lines
    assert "area_um2 = 11158.8" in lines
    assert "cells = 95" in lines


def test_command_fails_on_a_missing_figure(tmp_path):
    result = run_bench(work_home(tmp_path, slack="corner_slack_no_fast_hold.rpt"))
    assert result.returncode != 0
    assert "no hold slack at the fast corner" in result.stderr
    assert "setup_slack_ns" not in result.stdout


def test_command_fails_without_a_flow(tmp_path):
    result = run_bench(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
