"""Tests of the return loss measurement and the gain bench's post."""

import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RETURN_LOSS = load("return_loss")
GAIN_POINT = load("gain_point")
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")
RF_HZ = 60e9
WINDOW = ["--from", "6e-9", "--to", "8e-9"]


def write_record(path, time, *vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="% .9e")
    return path


def record_time(step=0.5e-12):
    return 5.9e-9 + np.arange(round(2.2e-9 / step) + 1) * step


def loaded_port(time, ohms, freq=RF_HZ, source_volts=0.02):
    # 50 ohm source into a resistor: port voltage and current into the port
    source = source_volts * np.sin(2 * np.pi * freq * time + 0.7)
    return source * ohms / (ohms + 50), source / (ohms + 50)


def figures(capsys):
    out = capsys.readouterr().out
    return {match[1]: float(match[2])
            for match in map(FIGURE.match, out.splitlines()) if match}


def measure(path, *extra):
    return RETURN_LOSS.main([str(path), "--voltage", "1", "--current", "2",
                             "--ohms", "50", *WINDOW, "--name", "rl_db",
                             "--freq", repr(RF_HZ), *extra])


# known answers


@pytest.mark.parametrize("ohms, expected", [
    (100, 20 * math.log10(3)),      # reflection 1/3
    (150, 20 * math.log10(2)),      # 1/2
    (50 / 3, 20 * math.log10(2)),   # -1/2
])
def test_resistive_load(tmp_path, capsys, ohms, expected):
    time = record_time()
    voltage, current = loaded_port(time, ohms)
    path = write_record(tmp_path / "port.txt", time, voltage, current)
    assert measure(path) == 0
    assert figures(capsys)["rl_db"] == pytest.approx(expected, abs=0.01)


def test_current_the_wrong_way_reads_negative(tmp_path, capsys):
    # a current written out of the port swaps the waves
    time = record_time()
    voltage, current = loaded_port(time, 100)
    path = write_record(tmp_path / "port.txt", time, voltage, -current)
    assert measure(path) == 0
    assert figures(capsys)["rl_db"] == pytest.approx(-20 * math.log10(3),
                                                     abs=0.01)


def test_other_tones_are_left_out(tmp_path, capsys):
    # 2LO leaking out of the port at 59 GHz and the LO at 29.5 GHz
    time = record_time()
    voltage, current = loaded_port(time, 100)
    leak = 0.01 * np.sin(2 * np.pi * 59e9 * time)
    voltage = voltage + leak + 0.005 * np.cos(2 * np.pi * 29.5e9 * time)
    current = current - leak / 50
    path = write_record(tmp_path / "port.txt", time, voltage, current)
    assert measure(path) == 0
    assert figures(capsys)["rl_db"] == pytest.approx(20 * math.log10(3),
                                                     abs=0.01)


def test_nearly_matched_port(tmp_path, capsys):
    # 51 ohm reflects 1/101
    time = record_time()
    voltage, current = loaded_port(time, 51)
    path = write_record(tmp_path / "port.txt", time, voltage, current)
    assert measure(path) == 0
    assert figures(capsys)["rl_db"] == pytest.approx(20 * math.log10(101),
                                                     abs=0.05)


# refusals


@pytest.mark.parametrize("case", ["port_not_finite.txt", "port_header.txt",
                                  "no_such_record.txt"])
def test_bad_records_fail(capsys, case):
    assert measure(CASES / case) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err


def test_window_of_broken_periods_fails(tmp_path, capsys):
    time = record_time()
    voltage, current = loaded_port(time, 100)
    path = write_record(tmp_path / "port.txt", time, voltage, current)
    status = RETURN_LOSS.main([str(path), "--voltage", "1", "--current", "2",
                               "--ohms", "50", "--from", "6e-9",
                               "--to", "7.99e-9", "--name", "rl_db",
                               "--freq", "60.25e9"])
    assert status == 1
    assert "whole number" in capsys.readouterr().err


def test_same_vector_twice_is_refused(tmp_path):
    time = record_time()
    voltage, current = loaded_port(time, 100)
    path = write_record(tmp_path / "port.txt", time, voltage, current)
    with pytest.raises(SystemExit):
        RETURN_LOSS.main([str(path), "--voltage", "1", "--current", "1",
                          "--ohms", "50", *WINDOW, "--name", "rl_db",
                          "--freq", "60e9"])


# gain bench post


def gain_records(folder, gain_db, rf_dbm, if_hz, rf_hz, ohms):
    time = record_time()
    watts = 1e-3 * 10 ** ((rf_dbm + gain_db) / 10)
    amplitude = math.sqrt(2 * 50 * watts)
    phase = 2 * np.pi * if_hz * time
    write_record(folder / "if.txt", time, 1.3 + amplitude / 4 * np.sin(phase),
                 1.3 - 3 * amplitude / 4 * np.sin(phase))
    write_record(folder / "port.txt", time, *loaded_port(time, ohms, rf_hz))


def environment(folder, lo_freq="29.5e9", if_freq="1e9", rf_dbm="-30"):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_LO_FREQ": lo_freq,
            "SIGNOFF_IF_FREQ": if_freq, "SIGNOFF_RF_DBM": rf_dbm}


def test_post_reads_the_setting(tmp_path, capsys, monkeypatch):
    # 0.5 GHz IF from a 28 GHz LO, so the RF is 56.5 GHz
    gain_records(tmp_path, 7.5, -20, 0.5e9, 56.5e9, 150)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = GAIN_POINT.main(environment(tmp_path, "28e9", "0.5e9", "-20"))
    assert status == 0
    found = figures(capsys)
    assert found["rf_freq_ghz"] == pytest.approx(56.5)
    assert found["gain_db"] == pytest.approx(7.5, abs=0.01)
    assert found["return_loss_db"] == pytest.approx(20 * math.log10(2),
                                                    abs=0.01)


def test_post_at_another_if_reads_little(tmp_path, capsys, monkeypatch):
    # the records hold a 1 GHz IF, the setting says 2 GHz
    gain_records(tmp_path, 9.0, -30, 1e9, 60e9, 100)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert GAIN_POINT.main(environment(tmp_path, if_freq="2e9")) == 0
    assert figures(capsys)["gain_db"] < -40


@pytest.mark.parametrize("missing", GAIN_POINT.SETTINGS)
def test_post_without_a_setting_fails(tmp_path, capsys, missing):
    gain_records(tmp_path, 9.0, -30, 1e9, 60e9, 100)
    settings = environment(tmp_path)
    del settings[missing]
    assert GAIN_POINT.main(settings) == 1
    captured = capsys.readouterr()
    assert "gain_db" not in captured.out
    assert missing in captured.err


def test_post_without_records_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert GAIN_POINT.main(environment(tmp_path)) == 1
    assert "no such file" in capsys.readouterr().err
