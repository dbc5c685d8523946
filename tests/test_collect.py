"""Tests of the datasheet sweep collector, doc/curves/collect.py."""

import csv
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "curves" / "collect.py"
CASES = Path(__file__).resolve().parent / "cases" / "curves"
SPEC = importlib.util.spec_from_file_location("collect", SCRIPT)
COLLECT = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(COLLECT)


@pytest.fixture
def two_points(monkeypatch):
    monkeypatch.setitem(COLLECT.GAIN_SWEEPS, "gain_tt", 2)
    for corner in ("slow_cold", "slow_hot", "fast_hot"):
        monkeypatch.setitem(COLLECT.GAIN_SWEEPS, f"gain_{corner}", 2)


def test_gain_sweep_is_sorted_by_rf_and_names_its_run(tmp_path, two_points):
    failed = COLLECT.collect(CASES, tmp_path, ["gain_tt"], log=lambda text: None)
    assert failed == []
    with open(tmp_path / "gain_tt.csv") as handle:
        first = handle.readline()
        rows = list(csv.DictReader(handle))
    assert first.startswith("# signoff sim signoff/strathmix.toml gain --corner tt")
    assert "tree abc1234" in first and "2 runs" in first and "142 s of CPU" in first
    assert [float(row["rf_freq_ghz"]) for row in rows] == [57, 60]
    assert [float(row["gain_db"]) for row in rows] == [9.43, 9.67]
    assert [float(row["return_loss_db"]) for row in rows] == [11.03, 9.48]
    assert float(rows[0]["lo_freq_ghz"]) == 28


@pytest.mark.parametrize("name", ["gain_slow_cold", "gain_slow_hot", "gain_fast_hot",
                                  "gain_missing"])
def test_bad_sweeps_fail(tmp_path, two_points, name):
    messages = []
    assert COLLECT.collect(CASES, tmp_path, [name], log=messages.append) == [name]
    assert not (tmp_path / f"{name}.csv").exists()
    assert messages


def test_short_sweep_fails(tmp_path):
    # eight points are expected of a gain sweep, the case has two
    assert COLLECT.collect(CASES, tmp_path, ["gain_tt"], log=lambda text: None) == ["gain_tt"]


def test_noise_settings_from_the_60_ghz_point(tmp_path, two_points):
    COLLECT.collect(CASES, tmp_path, ["gain_tt"], log=lambda text: None)
    assert COLLECT.noise_settings(tmp_path, "tt") == "--at pumped_ma=5.1 --at conv_gain_db=9.67"
    with pytest.raises(OSError):
        COLLECT.noise_settings(tmp_path, "slow_cold")
