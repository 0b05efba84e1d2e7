import importlib.util
import os
import subprocess

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

CLEAN = {
    "setup_slack_slow_ns": 8.6, "setup_slack_fast_ns": 9.4,
    "hold_slack_slow_ns": 0.34, "hold_slack_fast_ns": 0.11,
    "drc": 0, "antenna": 0, "unrouted": 0, "max_slew": 0, "max_capacitance": 0, "max_fanout": 0,
    "cells": 118, "registers": 20, "core_area_um2": 4800.9,
}


def session_output(figures, extra=""):
    lines = ["[INFO ANT-0002] Found 0 net violations."]
    lines += [f"figure {name} {value}" for name, value in figures.items()]
    return "\n".join(lines) + "\n" + extra


def printed(figures, route_drc=0):
    return dict(flow_run.results(flow_run.parse_figures(session_output(figures)), route_drc))


# WORST CORNER AND SUM
def test_worst_corner_and_sum():
    figures = dict(CLEAN, hold_slack_fast_ns=-0.25, setup_slack_slow_ns=-1.5, antenna=2, max_fanout=3)
    result = printed(figures, route_drc=1)
    assert float(result["setup_slack_ns"]) == pytest.approx(-1.5)
    assert float(result["hold_slack_ns"]) == pytest.approx(-0.25)
    assert result["violations"] == "6"
    assert result["antenna"] == "2" and result["route_drc"] == "1"


def test_clean_layout():
    result = printed(CLEAN)
    assert float(result["hold_slack_ns"]) == pytest.approx(0.11)
    assert result["violations"] == "0"
    assert result["registers"] == "20"


# REFUSED SESSIONS
@pytest.mark.parametrize("change", [
    {"drop": "max_fanout"},
    {"hold_slack_fast_ns": "1e+30"},
    {"setup_slack_slow_ns": "nan"},
    {"drc": "-1"},
    {"unrouted": "0.5"},
    {"registers": "0"},
    {"antenna": "none"},
])
def test_refused(change):
    figures = dict(CLEAN)
    figures.pop(change.pop("drop", None), None)
    figures.update(change)
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_figures(session_output(figures))


def test_figure_twice():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_figures(session_output(CLEAN, "figure drc 0\n"))


def test_garbled_line():
    with pytest.raises(flow_run.FlowError):
        flow_run.parse_figures(session_output(CLEAN, "figure drc 0 extra\n"))


# ROUTER REPORT
def test_route_drc_report(cases):
    assert flow_run.count_route_drc(cases / "flow" / "route_drc.rpt") == 5


def test_route_drc_missing(tmp_path):
    with pytest.raises(flow_run.FlowError):
        flow_run.count_route_drc(tmp_path / "5_route_drc.rpt")


def test_route_drc_empty(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow_run.count_route_drc(report) == 0


# MEASUREMENT SESSION
def test_session_without_layout(tmp_path):
    environment = dict(os.environ, RESULTS_DIR=str(tmp_path), REPORTS_DIR=str(tmp_path),
                       CAL_SEARCH_SDC=str(ROOT / "flow" / "constraint.sdc"))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "measure.tcl")],
                            env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "figure" not in result.stdout
