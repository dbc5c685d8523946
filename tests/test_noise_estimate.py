"""Tests of the noise figure estimate, benches/noise_estimate.py."""

import importlib.util
import math
import re
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "noise_estimate.py"
CASES = Path(__file__).resolve().parent / "cases"
SPEC = importlib.util.spec_from_file_location("noise_estimate", SCRIPT)
NOISE = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(NOISE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")

KELVIN = 300.15
SOURCE = 4 * 1.380649e-23 * KELVIN * 50
GAIN = 10.0


def write(path, densities):
    with open(path, "w") as handle:
        for name, value in densities.items():
            handle.write(f"{name} = {value:.9e}\n")


def rf_record(path, collector_share=50.0, rb_share=1.0, load="n.xdut.xcore.xrl.nr1"):
    # gain of 10 to the collectors; source, base resistance, collector shot
    # noise and a core load, each as a multiple of the source's own noise
    squared = {"rrf": 1.0, "q.xdut.xcore.q1.qnpn13g2_rb": rb_share,
               "q.xdut.xcore.q1.qnpn13g2_ic": collector_share,
               load: 30.0}
    scale = 100 * SOURCE
    device = {"onoise_rrf": math.sqrt(scale), "onoise_rrf_thermal": math.sqrt(scale),
              "onoise_rrf_1overf": 0.0,
              "onoise_q.xdut.xcore.q1.qnpn13g2": math.sqrt(scale * (rb_share + collector_share)),
              "onoise_q.xdut.xcore.q1.qnpn13g2_rb": math.sqrt(scale * rb_share),
              "onoise_q.xdut.xcore.q1.qnpn13g2_ic": math.sqrt(scale * collector_share),
              "onoise_q.xdut.xcore.q1.qnpn13g2_ib": 0.0,
              f"onoise_{load}": math.sqrt(scale * 30),
              f"onoise_{load}_body thermal noise": math.sqrt(scale * 30)}
    whole = math.sqrt(scale * sum(squared.values()))
    write(path, {"frequency": 6e10, "inoise_spectrum": whole / 10, **device,
                 "onoise_spectrum": whole})


def if_record(path, referred):
    # output noise that is `referred` times the source's noise at the input
    output = referred * SOURCE * 10 ** (GAIN / 10) / 4
    load = 3 * output
    write(path, {"frequency": 1e9, "inoise_spectrum": 1e-9,
                 "onoise_q.xdut.xcore.q5.qnpn13g2": math.sqrt(output),
                 "onoise_q.xdut.xcore.q5.qnpn13g2_ic": math.sqrt(output),
                 "onoise_rload": math.sqrt(load), "onoise_rload_thermal": math.sqrt(load),
                 "onoise_spectrum": math.sqrt(output + load)})


def check_records(folder, noisy=1.0):
    ohms = {"rsil": 300.0, "rhigh": 170.0, "rppd": 1300.0}
    with open(folder / "check_op.txt", "w") as handle:
        for kind, value in ohms.items():
            handle.write(f"v(check_{kind}) = {value / (value + 1e3):.10e}\n")
    for kind, value in ohms.items():
        plain = 1e-9
        kit = plain * math.sqrt(1e3 / value * noisy)
        write(folder / f"check_{kind}.txt",
              {"frequency": 1e9, "inoise_spectrum": 1e-9,
               f"onoise_{NOISE.CHECKS[kind]}": kit, f"onoise_rcheck_{kind}": plain,
               "onoise_spectrum": math.sqrt(kit**2 + plain**2)})


@pytest.fixture
def folder(tmp_path):
    rf_record(tmp_path / "noise_60.txt")
    rf_record(tmp_path / "noise_58.txt")
    if_record(tmp_path / "noise_if.txt", 1.0)
    check_records(tmp_path)
    return tmp_path


def run(folder, monkeypatch, capsys, gain=GAIN):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = NOISE.main(["--gain-db", str(gain), "--temp", str(KELVIN - 273.15)])
    captured = capsys.readouterr()
    figures = {match[1]: float(match[2])
               for match in map(FIGURE.match, captured.out.splitlines()) if match}
    return status, figures, captured.err


def test_known_answer(folder, monkeypatch, capsys):
    # signal and image bands each twice the source, the IF side once more
    status, figures, error = run(folder, monkeypatch, capsys)
    assert status == 0, error
    ssb = 1 + 4 * KELVIN / 290
    dsb = 1 + 3 * KELVIN / (2 * 290)
    assert figures["noise_figure_ssb_db"] == pytest.approx(10 * math.log10(ssb), abs=1e-3)
    assert figures["noise_figure_dsb_db"] == pytest.approx(10 * math.log10(dsb), abs=1e-3)
    assert figures["if_side_share"] == pytest.approx(0.2, abs=1e-4)
    assert figures["rsil_noise_ratio"] == pytest.approx(1.0, abs=1e-6)


def test_collector_noise_is_not_converted(folder, monkeypatch, capsys):
    # ten times the collector shot noise at 60 GHz leaves the estimate alone
    rf_record(folder / "noise_60.txt", collector_share=500.0)
    status, figures, _ = run(folder, monkeypatch, capsys)
    assert status == 0
    assert figures["noise_figure_ssb_db"] == pytest.approx(
        10 * math.log10(1 + 4 * KELVIN / 290), abs=1e-3)


EXTRACTED = """* cells of a bench
.subckt strathmix_analog rf_p rf_n avdd gnd
X11 avdd xcore_col_p gnd rsil l=85.5u w=2u
X12 xbias_divider_1 vb_rf gnd rppd l=13.5u w=4u
.ends strathmix_analog
"""


def test_core_load_of_the_extracted_block_is_not_converted(folder, monkeypatch, capsys):
    # The load X11 is on the core's col_p, so it stays at the collectors as
    # the schematic's core load does.
    (folder / "cells.spice").write_text(EXTRACTED)
    for name in ("noise_60.txt", "noise_58.txt"):
        rf_record(folder / name, load="n.xdut.xanalog.x11.nr1")
    status, figures, error = run(folder, monkeypatch, capsys)
    assert status == 0, error
    assert figures["noise_figure_ssb_db"] == pytest.approx(10 * math.log10(1 + 4 * KELVIN / 290), abs=1e-3)


def test_bias_resistor_of_the_extracted_block_is_converted(folder, monkeypatch, capsys):
    (folder / "cells.spice").write_text(EXTRACTED)
    for name in ("noise_60.txt", "noise_58.txt"):
        rf_record(folder / name, load="n.xdut.xanalog.x12.nr1")
    status, figures, _ = run(folder, monkeypatch, capsys)
    assert status == 0
    assert figures["noise_figure_ssb_db"] > 10 * math.log10(1 + 4 * KELVIN / 290) + 3


def test_more_gain_lowers_the_if_share(folder, monkeypatch, capsys):
    low = run(folder, monkeypatch, capsys, gain=GAIN)[1]["noise_figure_ssb_db"]
    high = run(folder, monkeypatch, capsys, gain=GAIN + 3)[1]["noise_figure_ssb_db"]
    assert high < low


def test_noiseless_kit_resistor_fails(folder, monkeypatch, capsys):
    check_records(folder, noisy=0.0)
    status, figures, error = run(folder, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "rsil" in error


def test_devices_that_do_not_add_up_fail(folder, monkeypatch, capsys):
    text = (folder / "noise_60.txt").read_text()
    (folder / "noise_60.txt").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("onoise_rrf")))
    status, _, error = run(folder, monkeypatch, capsys)
    assert status == 1
    assert "adds up" in error


@pytest.mark.parametrize("name", ["noise_58.txt", "noise_if.txt", "check_op.txt"])
def test_missing_record_fails(folder, monkeypatch, capsys, name):
    (folder / name).unlink()
    status, figures, error = run(folder, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "no such file" in error


def test_garbled_record_fails(folder, monkeypatch, capsys):
    (folder / "noise_if.txt").write_text("onoise_spectrum = nan\ninoise_spectrum = 1e-9\n")
    status, _, error = run(folder, monkeypatch, capsys)
    assert status == 1
    assert "nan" in error


def test_without_load_fails(folder, monkeypatch, capsys):
    text = (folder / "noise_if.txt").read_text().replace("rload", "rother")
    (folder / "noise_if.txt").write_text(text)
    status, _, error = run(folder, monkeypatch, capsys)
    assert status == 1
    assert "load" in error
