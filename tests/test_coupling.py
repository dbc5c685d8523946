"""Tests of the base coupling figures, layout/coupling.py."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "coupling.py"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def figures(case):
    done = run(CASES / case)
    assert done.returncode == 0, done.stderr
    return {match[1]: float(match[2]) for match in map(FIGURE.match, done.stdout.splitlines()) if match}


def test_known_netlist():
    found = figures("coupling_known.sp")
    expected = {
        "e_rf_to_rf_p_ff": 1.0, "e_rf_to_rf_n_ff": 0.8, "e_rf_rf_difference_ff": 0.2,
        "e_rf_to_lo_p_ff": 0.1, "e_rf_to_lo_n_ff": 0.0, "e_rf_lo_difference_ff": 0.1,
        "c_lo_to_rf_p_ff": 0.0, "c_lo_to_rf_n_ff": 0.05, "c_lo_rf_difference_ff": -0.05,
        "c_lo_to_lo_p_ff": 0.25, "c_lo_to_lo_n_ff": 0.5, "c_lo_lo_difference_ff": -0.25,
        "base_difference_ff": 0.25,
    }
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=1e-4), name


@pytest.mark.parametrize("case, worst, sign", [
    ("coupling_worst_rf.sp", "e_rf_rf_difference_ff", 1),
    ("coupling_worst_lo.sp", "c_lo_lo_difference_ff", -1),
])
def test_largest_difference_either_pair_either_sign(case, worst, sign):
    found = figures(case)
    assert found["base_difference_ff"] == pytest.approx(0.4, abs=1e-4)
    assert found[worst] == pytest.approx(sign * 0.4, abs=1e-4)


def test_other_cell_is_read_by_name():
    done = run(CASES / "coupling_known.sp", "--cell", "other")
    assert done.returncode != 0
    assert "no net" in done.stderr


@pytest.mark.parametrize("case, message", [
    ("coupling_garbled.sp", "not a number"),
    ("coupling_no_core.sp", "no subcircuit core"),
    ("coupling_no_base.sp", "no net lo_n"),
    ("no_such_netlist.sp", "cannot read"),
])
def test_bad_input_fails(case, message):
    done = run(CASES / case)
    assert done.returncode != 0
    assert message in done.stderr
    assert "base_difference_ff" not in done.stdout
