"""Tests of the bench tone measurement, benches/tone.py."""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "tone.py"
SPEC = importlib.util.spec_from_file_location("tone", SCRIPT)
TONE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(TONE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

IF_HZ = 1e9
START = 10e-9
STOP = 12e-9


def write_record(path, time, *vectors):
    # same layout as ngspice wrdata: a time and value pair for every vector
    columns = []
    for vector in vectors:
        columns += [time, vector]
    with open(path, "w") as handle:
        for row in np.column_stack(columns):
            handle.write("".join(f" {value: .8e} " for value in row) + "\n")
    return path


def uniform_time(step=5e-12, start=9.5e-9, stop=12.5e-9):
    return start + np.arange(0, round((stop - start) / step) + 1) * step


def figures_in(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def window(start=START, stop=STOP):
    return [f"--from={start!r}", f"--to={stop!r}"]


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


@pytest.fixture
def tone(capsys):
    # in-process for speed, the exit status is covered by the subprocess tests
    def run(path, *options):
        try:
            status = TONE.main([str(path), *options])
        except SystemExit as stop:
            status = stop.code
        captured = capsys.readouterr()
        return SimpleNamespace(status=status, out=captured.out,
                               err=captured.err,
                               figures=figures_in(captured.out))
    return run


@pytest.fixture
def measure(tone):
    def run(path, *options):
        result = tone(path, *options)
        assert result.status == 0, result.err
        return result.figures
    return run


@pytest.fixture
def refused(tone):
    def run(path, *options):
        result = tone(path, *options)
        assert result.status not in (0, None)
        assert result.figures == {}
        assert "error" in result.err
        return result
    return run


# known answers


def test_voltage_power_and_gain(tmp_path, measure):
    time = uniform_time()
    signal = 0.1 * np.sin(2 * np.pi * IF_HZ * time + 0.4)
    path = write_record(tmp_path / "if.txt", time, signal)

    figures = measure(path, "--column", "1", *window(), "--ohms", "50",
                      "--freq", "1e9", "--name", "p_dbm")
    assert figures["p_dbm"] == pytest.approx(-10.0, abs=0.005)

    figures = measure(path, "--column", "1", *window(), "--ohms", "50",
                      "--freq", "1e9", "--name", "gain_db", "--ref-dbm", "-30")
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.005)


def test_peak_volts(tmp_path, measure):
    time = uniform_time()
    signal = 0.25 * np.cos(2 * np.pi * IF_HZ * time - 1.0)
    path = write_record(tmp_path / "if.txt", time, signal)

    figures = measure(path, "--column", "1", *window(), "--peak",
                      "--freq", "1e9", "--name", "amp_v")
    assert figures["amp_v"] == pytest.approx(0.25, rel=1e-3)


def test_current_power(tmp_path, measure):
    # 2 mA peak into 50 ohm is 0.1 mW, -10 dBm
    time = uniform_time(step=0.25e-12)
    current = 2e-3 * np.sin(2 * np.pi * 59e9 * time)
    path = write_record(tmp_path / "leak.txt", time, 0.5 * current, current)

    figures = measure(path, "--column", "2", "--current", "--ohms", "50",
                      *window(), "--freq", "59e9", "--name", "p2lo_dbm")
    assert figures["p2lo_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_differential_of_equal_phase_signals(tmp_path, measure):
    # p - n is 0.2 V, p + n would be 0.4 V
    time = uniform_time()
    phase = 2 * np.pi * IF_HZ * time + 0.3
    positive = 1.2 + 0.3 * np.sin(phase)
    negative = 1.2 + 0.1 * np.sin(phase)
    path = write_record(tmp_path / "if.txt", time, positive, negative)

    figures = measure(path, "--column", "1", "--minus", "2", *window(),
                      "--peak", "--freq", "1e9", "--name", "amp_v")
    assert figures["amp_v"] == pytest.approx(0.2, rel=1e-3)

    figures = measure(path, "--column", "1", "--minus", "2", *window(),
                      "--ohms", "50", "--freq", "1e9", "--name", "p_dbm")
    assert figures["p_dbm"] == pytest.approx(dbm(0.2**2 / 100), abs=0.005)


def test_common_mode_against_differential(tmp_path, measure):
    # a 59 GHz tone in phase on both sides and a 60 GHz one in opposition,
    # sampled as the benches write them (0.5 ps, which reads 0.3 % low)
    time = uniform_time(step=0.5e-12)
    common = 0.07 * np.sin(2 * np.pi * 59e9 * time)
    differential = 0.02 * np.cos(2 * np.pi * 60e9 * time)
    path = write_record(tmp_path / "if.txt", time, 1.4 + common + differential / 2,
                        1.4 + common - differential / 2)

    figures = measure(path, "--column", "1", "--mean", "2", *window(), "--peak",
                      "--name", "cm_59_v", "--freq", "59e9", "--name", "cm_60_v", "--freq", "60e9")
    assert figures["cm_59_v"] == pytest.approx(0.07, rel=5e-3)
    assert figures["cm_60_v"] < 1e-5

    figures = measure(path, "--column", "2", "--minus", "1", *window(), "--peak",
                      "--name", "diff_59_v", "--freq", "59e9", "--name", "diff_60_v", "--freq", "60e9")
    assert figures["diff_59_v"] < 1e-5
    assert figures["diff_60_v"] == pytest.approx(0.02, rel=5e-3)


def test_mean_and_minus_together_refused(tone_record, refused):
    refused(tone_record, "--column", "1", "--minus", "2", "--mean", "2", *window(),
            "--peak", "--freq", "1e9", "--name", "x_v")


def test_last_window_is_the_records_end(tmp_path, measure):
    # 0.1 V before 11 ns and 0.3 V after, so only the end's window reads 0.3
    time = uniform_time()
    signal = np.where(time < 11e-9, 0.1, 0.3) * np.sin(2 * np.pi * IF_HZ * time)
    path = write_record(tmp_path / "if.txt", time, signal)

    figures = measure(path, "--column", "1", "--last", "1e-9", "--peak",
                      "--freq", "1e9", "--name", "end_v")
    assert figures["end_v"] == pytest.approx(0.3, rel=1e-3)
    figures = measure(path, "--column", "1", "--from", "9.5e-9", "--to", "10.5e-9",
                      "--peak", "--freq", "1e9", "--name", "start_v")
    assert figures["start_v"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("window", [["--last", "1e-9", "--from", "10e-9"], ["--last", "0"], []])
def test_last_window_refused(tone_record, refused, window):
    refused(tone_record, "--column", "1", *window, "--peak", "--freq", "1e9", "--name", "x_v")


def test_tones_are_told_apart(tmp_path, measure):
    time = uniform_time()
    signal = (0.3 * np.sin(2 * np.pi * 1e9 * time)
              + 0.05 * np.cos(2 * np.pi * 1.5e9 * time))
    path = write_record(tmp_path / "if.txt", time, signal)

    figures = measure(path, "--column", "1", *window(), "--peak",
                      "--name", "if_v", "--freq", "1e9",
                      "--name", "spur_v", "--freq", "1.5e9",
                      "--name", "empty_v", "--freq", "2e9")
    assert figures["if_v"] == pytest.approx(0.3, rel=1e-3)
    assert figures["spur_v"] == pytest.approx(0.05, rel=1e-3)
    assert figures["empty_v"] < 1e-5


def test_neighbour_tone_reads_near_zero(tmp_path, measure):
    time = uniform_time()
    signal = 0.5 * np.sin(2 * np.pi * 1.5e9 * time)
    path = write_record(tmp_path / "if.txt", time, signal)

    figures = measure(path, "--column", "1", *window(), "--ohms", "50",
                      "--freq", "1e9", "--name", "p_dbm")
    assert figures["p_dbm"] < dbm(0.5**2 / 100) - 80


def test_several_references(tmp_path, measure):
    time = uniform_time()
    signal = 0.1 * np.sin(2 * np.pi * 1e9 * time) + 0.01 * np.sin(
        2 * np.pi * 2e9 * time)
    path = write_record(tmp_path / "if.txt", time, signal)

    figures = measure(path, "--column", "1", *window(), "--ohms", "50",
                      "--name", "a_db", "--freq", "1e9", "--ref-dbm", "-30",
                      "--name", "b_db", "--freq", "2e9", "--ref-dbm", "-20")
    assert figures["a_db"] == pytest.approx(20.0, abs=0.005)
    assert figures["b_db"] == pytest.approx(-10.0, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.1, 0.05), (0.05, 0.1)])
def test_difference_of_two_tones(tmp_path, measure, low, high):
    # unequal tones in both orders, so a swapped difference shows
    time = uniform_time(step=1e-12)
    signal = (low * np.sin(2 * np.pi * 0.5e9 * time)
              + high * np.sin(2 * np.pi * 4e9 * time))
    path = write_record(tmp_path / "if.txt", time, signal)

    figures = measure(path, "--column", "1", *window(), "--ohms", "50",
                      "--name", "gain_low_db", "--freq", "0.5e9",
                      "--name", "gain_high_db", "--freq", "4e9",
                      "--ref-dbm", "-30", "--difference", "droop_db")
    expected = 20 * math.log10(low / high)
    assert figures["droop_db"] == pytest.approx(expected, abs=0.01)
    assert figures["droop_db"] == pytest.approx(
        figures["gain_low_db"] - figures["gain_high_db"], abs=1e-4)


def test_difference_needs_two_tones(tmp_path, refused, tone):
    time = uniform_time()
    path = write_record(tmp_path / "if.txt", time,
                        0.1 * np.sin(2 * np.pi * 1e9 * time))
    result = tone(path, "--column", "1", *window(), "--ohms", "50",
                  "--name", "a_db", "--freq", "1e9", "--difference", "d_db")
    assert result.status not in (0, None)
    assert result.figures == {}


# record shapes


def test_irregular_time_grid(tmp_path, measure):
    # raw transient steps, from 0.05 to 0.4 ps, with repeated points
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.05e-12, 0.4e-12, size=14000)
    time = 9.5e-9 + np.concatenate([[0.0], np.cumsum(steps)])
    time = np.sort(np.concatenate([time, time[::997]]))
    assert time[-1] > STOP
    signal = 0.05 * np.sin(2 * np.pi * 59e9 * time + 1.1) + 0.2 * np.sin(
        2 * np.pi * 29.5e9 * time)
    path = write_record(tmp_path / "raw.txt", time, signal)

    figures = measure(path, "--column", "1", *window(), "--peak",
                      "--freq", "59e9", "--name", "amp_v")
    assert figures["amp_v"] == pytest.approx(0.05, rel=2e-3)


def test_dc_offset_stays_out(tmp_path, measure):
    time = uniform_time()
    signal = 1.0 + 1e-3 * np.sin(2 * np.pi * IF_HZ * time)
    path = write_record(tmp_path / "if.txt", time, signal)

    figures = measure(path, "--column", "1", *window(), "--peak",
                      "--freq", "1e9", "--name", "amp_v")
    assert figures["amp_v"] == pytest.approx(1e-3, rel=1e-3)

    # half a percent of a period short, still accepted
    figures = measure(path, "--column", "1", *window(stop=STOP - 5e-12),
                      "--peak", "--freq", "1e9", "--name", "amp_v")
    assert figures["amp_v"] == pytest.approx(1e-3, rel=2e-2)


# command line


def run_script(*arguments, env=None):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, env=env,
                          cwd=SCRIPT.parent.parent, timeout=60)


def test_script_reads_run_folder(tmp_path):
    # the sign-off runs the script from the project root
    time = uniform_time()
    signal = 0.1 * np.sin(2 * np.pi * IF_HZ * time)
    write_record(tmp_path / "if.txt", time, signal)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    result = run_script("if.txt", "--column", "1", *window(), "--ohms", "50",
                        "--freq", "1e9", "--name", "p_dbm", env=env)
    assert result.returncode == 0, result.stderr
    figures = figures_in(result.stdout)
    assert list(figures) == ["p_dbm"]
    assert figures["p_dbm"] == pytest.approx(-10.0, abs=0.005)


def test_script_fails_on_missing_record(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_script("if.txt", "--column", "1", *window(), "--ohms", "50",
                        "--freq", "1e9", "--name", "p_dbm", env=env)
    assert result.returncode != 0
    assert figures_in(result.stdout) == {}
    assert "no such file" in result.stderr


# refused windows


@pytest.fixture
def tone_record(tmp_path):
    time = uniform_time()
    signal = 0.1 * np.sin(2 * np.pi * IF_HZ * time)
    return write_record(tmp_path / "if.txt", time, signal)


def test_window_not_whole_periods(tone_record, refused):
    result = refused(tone_record, "--column", "1",
                     *window(stop=STOP + 0.1e-9), "--peak",
                     "--freq", "1e9", "--name", "amp_v")
    assert "periods" in result.err


def test_window_not_whole_periods_of_second_tone(tone_record, refused):
    refused(tone_record, "--column", "1", *window(), "--peak",
            "--name", "a_v", "--freq", "1e9",
            "--name", "b_v", "--freq", "1.25e9")


@pytest.mark.parametrize("start, stop", [(11e-9, 13e-9), (9e-9, 11e-9)])
def test_window_outside_record(tone_record, refused, start, stop):
    result = refused(tone_record, "--column", "1", *window(start, stop),
                     "--peak", "--freq", "1e9", "--name", "amp_v")
    assert "not inside" in result.err


def test_record_too_coarse(tmp_path, refused):
    time = uniform_time(step=125e-12)
    signal = 0.1 * np.sin(2 * np.pi * IF_HZ * time)
    path = write_record(tmp_path / "coarse.txt", time, signal)

    result = refused(path, "--column", "1", *window(), "--peak",
                     "--freq", "1e9", "--name", "amp_v")
    assert "coarser" in result.err


def test_vector_not_in_record(tone_record, refused):
    refused(tone_record, "--column", "1", "--minus", "2", *window(),
            "--peak", "--freq", "1e9", "--name", "amp_v")


# broken records


def test_missing_file(tmp_path, refused):
    refused(tmp_path / "absent.txt", "--column", "1", *window(),
            "--peak", "--freq", "1e9", "--name", "amp_v")


@pytest.mark.parametrize("text", ["", "\n\n"], ids=["empty", "blank"])
def test_empty_file(tmp_path, refused, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    refused(path, "--column", "1", *window(), "--peak",
            "--freq", "1e9", "--name", "amp_v")


@pytest.mark.parametrize("damage", [
    lambda row: row.replace("e-", "x-", 1),
    lambda row: row.rsplit(None, 1)[0],
    lambda row: row + " 1.0",
    lambda row: " ".join(row.split()[:-1] + ["nan"]),
    lambda row: "# " + row,
    lambda row: row[: len(row) // 2],
], ids=["letter", "short", "long", "nan", "comment", "truncated"])
def test_garbled_line(tmp_path, refused, damage):
    time = uniform_time()
    signal = 0.1 * np.sin(2 * np.pi * IF_HZ * time)
    lines = write_record(tmp_path / "if.txt", time, signal,
                         signal).read_text().splitlines()
    lines[300] = damage(lines[300])
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")

    refused(path, "--column", "1", *window(), "--peak",
            "--freq", "1e9", "--name", "amp_v")


def test_time_goes_back(tmp_path, refused):
    # two transients written one after the other
    time = uniform_time()
    signal = 0.1 * np.sin(2 * np.pi * IF_HZ * time)
    text = write_record(tmp_path / "if.txt", time, signal).read_text()
    path = tmp_path / "twice.txt"
    path.write_text(text + text)

    result = refused(path, "--column", "1", *window(), "--peak",
                     "--freq", "1e9", "--name", "amp_v")
    assert "time goes back" in result.err


def test_dead_vector_has_no_power(tmp_path, refused):
    # -inf dBm would pass any maximum, so a flat vector is an error
    time = uniform_time()
    path = write_record(tmp_path / "leak.txt", time, np.zeros_like(time))

    result = refused(path, "--column", "1", "--current", "--ohms", "50",
                     *window(), "--freq", "1e9", "--name", "p2lo_dbm")
    assert "zero" in result.err


def test_time_columns_disagree(tmp_path, refused):
    # a record written with wr_singlescale has one time column only
    time = uniform_time()
    signal = 0.1 * np.sin(2 * np.pi * IF_HZ * time)
    path = tmp_path / "single.txt"
    np.savetxt(path, np.column_stack([time, signal, signal, signal]),
               fmt="% .8e")

    refused(path, "--column", "1", *window(), "--peak",
            "--freq", "1e9", "--name", "amp_v")
