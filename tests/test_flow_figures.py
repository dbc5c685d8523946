"""Tests of the flow's figures, flow/figures.py."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "figures.py"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(route="flow_route.log", finish="flow_finish.rpt", corners=(("slow", "flow_corner_slow.log"),
                                                                   ("fast", "flow_corner_fast.log"))):
    arguments = ["--route-log", CASES / route, "--finish-report", CASES / finish]
    for name, log in corners:
        arguments += ["--corner", name, CASES / log]
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(**cases):
    done = run(**cases)
    assert done.returncode == 0, done.stderr
    return {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}


def test_known_reports():
    found = figures()
    expected = {
        "route_drc": 2, "antenna": 2, "design_rule_violations": 3, "violations": 7,
        "setup_slack_ns": 6.9679, "hold_slack_ns": 0.1086,
        "setup_slack_slow_ns": 6.9679, "hold_slack_slow_ns": 0.4033,
        "setup_slack_fast_ns": 7.5083, "hold_slack_fast_ns": 0.1086,
        "leakage_slow_nw": 38.1, "leakage_fast_nw": 26.3, "cells": 34, "area_um2": 620.5,
    }
    assert found == pytest.approx(expected, rel=1e-3)


def test_worst_slack_in_both_orders():
    # slow has the worse setup slack and fast the worse hold slack
    forward = figures()
    backward = figures(corners=(("fast", "flow_corner_fast.log"), ("slow", "flow_corner_slow.log")))
    for found in (forward, backward):
        assert found["setup_slack_ns"] == pytest.approx(6.9679)
        assert found["hold_slack_ns"] == pytest.approx(0.1086)


@pytest.mark.parametrize("cases", [
    {"route": "flow_missing.log"},
    {"finish": "flow_missing.rpt"},
    {"corners": (("slow", "flow_corner_slow.log"), ("fast", "flow_missing.log"))},
    {"corners": ()},
])
def test_missing_report_fails(cases):
    done = run(**cases)
    assert done.returncode != 0
    assert "flow:" in done.stderr


@pytest.mark.parametrize("cases", [
    {"corners": (("slow", "flow_corner_slow.log"), ("fast", "flow_corner_garbled.log"))},
    {"corners": (("slow", "flow_corner_slow.log"), ("fast", "flow_corner_no_hold.log"))},
    {"route": "flow_corner_slow.log"},
    {"finish": "flow_finish_slow_only.rpt"},
    {"finish": "flow_route.log"},
])
def test_garbled_report_fails(cases):
    done = run(**cases)
    assert done.returncode != 0
    assert "flow:" in done.stderr
