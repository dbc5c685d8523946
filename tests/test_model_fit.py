"""Tests of the model bench's fit and measurement, benches/model_fit.py and benches/model.py."""

import math
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(BENCHES))

import model  # noqa: E402
import model_fit as fit  # noqa: E402


# Tones and averages in a record

def test_if_tone_known():
    # 100 mV peak differential into 50 ohm is -10 dBm
    time, values = fit.read_record(str(CASES / "model_if_known.txt"))
    output = fit.differential(values, 1, 2)
    power = fit.tone_dbm(time, output, 10e-9, 12e-9, [1e9])[0]
    assert power == pytest.approx(-10.0, abs=0.01)
    assert fit.window_mean(time, values[:, 0], 10e-9, 12e-9) == pytest.approx(1.4, abs=1e-4)


def test_if_tone_sign_of_difference():
    # if_n less if_p is the same tone, so its power is unchanged
    time, values = fit.read_record(str(CASES / "model_if_known.txt"))
    forward = fit.tone_dbm(time, fit.differential(values, 1, 2), 10e-9, 12e-9, [1e9])[0]
    reverse = fit.tone_dbm(time, fit.differential(values, 2, 1), 10e-9, 12e-9, [1e9])[0]
    assert forward == pytest.approx(reverse, abs=1e-9)
    single = fit.tone_dbm(time, values[:, 0], 10e-9, 12e-9, [1e9])[0]
    assert single == pytest.approx(forward - 20 * math.log10(2), abs=0.01)


def test_record_missing_fails(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_record(str(tmp_path / "core.txt"))


def test_window_outside_record_fails():
    time, values = fit.read_record(str(CASES / "model_if_known.txt"))
    with pytest.raises(fit.FitError):
        fit.window_mean(time, values[:, 0], 11e-9, 13e-9)


# IF pole

def test_if_pole_known():
    pole = 10e9
    low = fit.pole_response_db(0.5e9, pole, 1e9)
    high = fit.pole_response_db(4e9, pole, 1e9)
    assert fit.if_pole_hz(low, high, 0.5e9, 4e9) == pytest.approx(pole, rel=1e-9)


def test_if_pole_rising_gain_fails():
    low = fit.pole_response_db(0.5e9, 10e9, 1e9)
    high = fit.pole_response_db(4e9, 10e9, 1e9)
    with pytest.raises(fit.FitError):
        fit.if_pole_hz(high, low, 0.5e9, 4e9)


def test_if_pole_droop_beyond_one_pole_fails():
    with pytest.raises(fit.FitError):
        fit.if_pole_hz(0.0, -20.0, 0.5e9, 4e9)


# Compression

def compression_points(saturation, smoothness, reference, levels_dbm):
    points = []
    for level in levels_dbm:
        amplitude = fit.dbm_amplitude(level)
        change = (fit.rapp_compression_db(amplitude, saturation, smoothness)
                  - fit.rapp_compression_db(reference, saturation, smoothness))
        points.append((amplitude, change))
    return points


@pytest.mark.parametrize("order", [1, -1])
def test_rapp_fit_known_in_both_orders(order):
    saturation, smoothness = fit.dbm_amplitude(-12.0), 1.6
    reference = fit.dbm_amplitude(-30.0)
    points = compression_points(saturation, smoothness, reference, (-20.0, -12.0))[::order]
    found_saturation, found_smoothness = fit.rapp_fit(points, reference)
    assert found_saturation == pytest.approx(saturation, rel=1e-6)
    assert found_smoothness == pytest.approx(smoothness, rel=1e-6)


def test_p1db_of_rapp_law():
    saturation, smoothness = 0.2, 1.3
    amplitude = fit.p1db_amplitude(saturation, smoothness)
    assert fit.rapp_compression_db(amplitude, saturation, smoothness) == pytest.approx(-1.0, abs=1e-9)


def test_rapp_fit_expansion_fails():
    with pytest.raises(fit.FitError):
        fit.rapp_fit([(0.03, 0.2), (0.08, -1.0)], 0.01)


# Compression point of a sweep

def sweep(start, step, count, saturation=fit.dbm_amplitude(-15.0), smoothness=1.0):
    levels = [start + index * step for index in range(count)]
    gains = [9.7 + fit.rapp_compression_db(fit.dbm_amplitude(level), saturation, smoothness)
             for level in levels]
    return levels, gains


def test_sweep_p1db_known():
    levels, gains = sweep(-60.0, 0.25, 241)
    expected = fit.amplitude_dbm(fit.p1db_amplitude(fit.dbm_amplitude(-15.0), 1.0))
    assert fit.p1db_from_sweep(levels, gains) == pytest.approx(expected, abs=0.01)


def test_sweep_p1db_in_both_orders():
    levels, gains = sweep(-40.0, 0.5, 81)
    forward = fit.p1db_from_sweep(levels, gains)
    assert fit.p1db_from_sweep(levels[::-1], gains[::-1]) == pytest.approx(forward, abs=1e-12)


def test_sweep_takes_first_crossing():
    # a gain that falls by 1 dB, recovers, and falls again
    levels = [-30.0, -20.0, -10.0, 0.0]
    gains = [10.0, 8.0, 10.0, 5.0]
    assert fit.p1db_from_sweep(levels, gains) == pytest.approx(-25.0)
    assert fit.p1db_from_sweep(levels[::-1], gains[::-1]) == pytest.approx(-25.0)


def test_sweep_without_compression_fails():
    levels, gains = sweep(-60.0, 1.0, 10)
    with pytest.raises(fit.FitError):
        fit.p1db_from_sweep(levels, gains)


def test_sweep_with_repeated_level_fails():
    with pytest.raises(fit.FitError):
        fit.p1db_from_sweep([-30.0, -30.0, -20.0], [9.0, 9.0, 7.0])


# 2LO slope

def test_slope_sign_and_order():
    assert fit.slope_db_per_db(0.0, -55.0, 2.0, -51.0) == pytest.approx(2.0)
    assert fit.slope_db_per_db(2.0, -51.0, 0.0, -55.0) == pytest.approx(2.0)
    assert fit.slope_db_per_db(0.0, -55.0, 2.0, -57.0) == pytest.approx(-1.0)


# Source for the core stage

def test_source_from_network_log():
    text = (CASES / "model_network.log").read_text()
    resistance, half, coupling, zout, open_gain = model.source_elements(text)
    assert zout == pytest.approx(complex(35.3708, 103.38))
    assert open_gain == pytest.approx(0.726355)

    # the source in parallel with the shunt inductor gives the network back
    omega = 2 * math.pi * model.RF_HZ
    inductor = 1j * omega * 2 * half * (1 - coupling)
    balun = 1 / (1 / resistance + 1 / inductor)
    shunt = complex(18.8496, 339.292)
    assert 1 / (1 / balun + 1 / shunt) == pytest.approx(zout, rel=1e-6)

    # and its common mode, with the shunt inductor's, the network's reactance
    common = 1j * 2 * math.pi * 2 * model.LO_HZ * half * (1 + coupling) / 2
    network = 1 / (1 / complex(1.48184, 2.85741) - 1 / complex(4.71239, 9.2677))
    assert common.imag == pytest.approx(network.imag, rel=1e-6)


def test_source_from_garbled_log_fails():
    text = (CASES / "model_network_garbled.log").read_text()
    with pytest.raises(fit.FitError):
        model.source_elements(text)


def test_value_printed_twice_fails():
    with pytest.raises(fit.FitError):
        fit.echoed("zout = 1\nzout = 2\n", "zout")


def test_segments_garbled_fails():
    with pytest.raises(model.BenchError):
        model.read_segments(str(CASES / "model_segments_garbled.txt"))


# Gain against LO power

def parabola_gains(slope, curvature, reference_gain, powers=(-2.0, 0.0, 2.0)):
    return {power: reference_gain + slope * power + curvature * power**2 for power in powers}


@pytest.mark.parametrize("order", [1, -1])
def test_lo_gain_law_known_in_both_orders(order):
    # slow_hot of the lodrive sweep: 5.60, 7.62 and 9.09 dB at -2, 0 and +2 dBm
    gains = dict(list({-2.0: 5.60, 0.0: 7.62, 2.0: 9.09}.items())[::order])
    slope, curvature = fit.lo_gain_law(gains, 0.0)
    assert slope == pytest.approx(0.8725, abs=1e-9)
    assert curvature == pytest.approx(-0.06875, abs=1e-9)


def test_lo_gain_law_uneven_powers():
    gains = parabola_gains(0.6, -0.05, 9.7, powers=(-3.0, 0.0, 1.0))
    slope, curvature = fit.lo_gain_law(gains, 0.0)
    assert slope == pytest.approx(0.6, abs=1e-9)
    assert curvature == pytest.approx(-0.05, abs=1e-9)


def test_lo_gain_law_other_reference():
    gains = parabola_gains(0.6, -0.05, 9.7)
    shifted = {power + 1.0: gain for power, gain in gains.items()}
    assert fit.lo_gain_law(shifted, 1.0) == pytest.approx((0.6, -0.05), abs=1e-9)


def test_lo_gain_law_swapped_records_fail():
    # the weak and strong gains exchanged
    with pytest.raises(fit.FitError):
        fit.lo_gain_law({-2.0: 9.09, 0.0: 7.62, 2.0: 5.60}, 0.0)


@pytest.mark.parametrize("gains", [
    {-2.0: 5.60, 2.0: 9.09},
    {-2.0: 5.60, 1.0: 7.62, 2.0: 9.09},
    {-4.0: 3.07, -2.0: 5.60, 0.0: 7.62},
    {-2.0: 5.60, 0.0: 7.62, 2.0: float("nan")},
    {-2.0: 5.60, 0.0: 7.62, 2.0: 9.09, 4.0: 9.88},
])
def test_lo_gain_law_bad_input_fails(gains):
    with pytest.raises(fit.FitError):
        fit.lo_gain_law(gains, 0.0)


def test_lo_gain_change_through_the_points():
    slope, curvature = 0.8725, -0.06875
    assert fit.lo_gain_change_db(0.0, slope, curvature) == 0.0
    assert fit.lo_gain_change_db(-2.0, slope, curvature) == pytest.approx(-2.02, abs=1e-9)
    assert fit.lo_gain_change_db(2.0, slope, curvature) == pytest.approx(1.47, abs=1e-9)
    assert fit.lo_gain_change_db(-4.0, slope, curvature) == pytest.approx(-4.59, abs=1e-9)


def test_lo_gain_change_held_past_its_turn():
    # the parabola turns at 0.8725 / 0.1375 = 6.345 dBm
    slope, curvature = 0.8725, -0.06875
    peak = slope**2 / (4 * -curvature)
    assert fit.lo_gain_change_db(6.0, slope, curvature) < peak
    assert fit.lo_gain_change_db(8.0, slope, curvature) == pytest.approx(peak, abs=1e-12)
    assert fit.lo_gain_change_db(20.0, slope, curvature) == pytest.approx(peak, abs=1e-12)


def test_lo_gain_change_held_below_a_turn_on_the_weak_side():
    slope, curvature = 0.5, 0.1
    turn = -2.5
    low = slope * turn + curvature * turn**2
    assert fit.lo_gain_change_db(-10.0, slope, curvature) == pytest.approx(low, abs=1e-12)
    assert fit.lo_gain_change_db(-2.0, slope, curvature) == pytest.approx(-0.6, abs=1e-12)


# Worst of a list

def test_worst_keeps_sign_in_both_orders():
    assert fit.worst([0.2, -0.5, 0.3]) == -0.5
    assert fit.worst([0.3, -0.5, 0.2][::-1]) == -0.5
    assert fit.worst([0.6, -0.5]) == 0.6
    assert fit.worst([-0.5, 0.6]) == 0.6


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_of_bad_list_fails(values):
    with pytest.raises(fit.FitError):
        fit.worst(values)


# Settling time of the gain runs

def test_settle_time_known():
    assert model.settle_time("4") == pytest.approx(4e-9)


@pytest.mark.parametrize("text", ["", "four", "0.5", "40"])
def test_settle_time_bad_fails(text):
    with pytest.raises(model.BenchError):
        model.settle_time(text)


# Expected gain of the simulators bench

def test_expected_gain_from_the_equations():
    import model_simulators as simulators
    params = dict(simulators.PARAMS, input_p1db_dbm=50.0)
    assert simulators.expected_gain_db(params, 0.0) == pytest.approx(7.65, abs=1e-6)
    assert simulators.expected_gain_db(params, -2.0) == pytest.approx(
        7.65 - 2 * 0.87 + 4 * -0.069, abs=1e-6)
    compressed = simulators.expected_gain_db(dict(simulators.PARAMS), 0.0)
    assert -0.2 < compressed - 7.65 < 0


# Timing of the stepped runs

def lo_amplitude(line, time):
    """Amplitude of the behavioural LO line at a time, from its expression."""
    expression = line.split("v=", 1)[1].rsplit("*sin(", 1)[0]
    return eval(expression, {"u": lambda x: 1.0 if x > 0 else 0.0, "time": time})


def deck_stop(deck):
    words = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    assert len(words) == 1
    return float(words[0][2])


def test_lo_source_levels():
    levels = [(0.0, 0.0), (7e-9, -2.0), (9e-9, 2.0)]
    line = model.lo_source(model.LO_HZ, levels).splitlines()[0]
    for time, dbm in ((1e-9, 0.0), (8e-9, -2.0), (10e-9, 2.0)):
        assert lo_amplitude(line, time) == pytest.approx(model.source_amplitude(dbm), rel=1e-5)


@pytest.mark.parametrize("levels", [[(0.0, 0.0), (7.01e-9, -2.0)], [(1e-9, 0.0)], []])
def test_lo_source_bad_steps_fail(levels):
    with pytest.raises(model.BenchError):
        model.lo_source(model.LO_HZ, levels)


@pytest.mark.parametrize("settle_ns", [2, 4, 6])
def test_core_run_windows_in_order(monkeypatch, settle_ns):
    monkeypatch.setattr(model, "SETTLE", settle_ns * 1e-9)
    monkeypatch.setattr(model, "preamble", lambda title: f"* {title}\n")
    small, drive, lo = model.core_timing()
    windows = [small] + drive + lo
    assert small[0] == pytest.approx(settle_ns * 1e-9)
    for before, after in zip(windows, windows[1:]):
        assert after[0] > before[1]
    assert lo[0][0] - drive[-1][1] == pytest.approx(settle_ns * 1e-9 / 2)
    deck = model.core_deck((40.0, 1e-10, 0.5), 1.0)
    assert deck_stop(deck) == pytest.approx(lo[-1][1])
    line = next(line for line in deck.splitlines() if line.startswith("blo "))
    for (start, stop), dbm in zip(lo, model.CORE_LO_DBM):
        assert lo_amplitude(line, start) == pytest.approx(model.source_amplitude(dbm), rel=1e-5)


@pytest.mark.parametrize("levels, window", [((0.0, -2.0), 2e-9), ((0.0,), 1e-9)])
def test_chain_run_ends_with_its_last_window(monkeypatch, levels, window):
    monkeypatch.setattr(model, "preamble", lambda title: f"* {title}\n")
    windows = model.chain_windows(window, len(levels))
    assert len(windows) == len(levels)
    deck = model.chain_deck("chain", model.RF_HZ, model.LO_HZ, levels, window)
    assert deck_stop(deck) == pytest.approx(windows[-1][1])


def test_leak_run_steps_after_its_first_window(monkeypatch):
    monkeypatch.setattr(model, "preamble", lambda title: f"* {title}\n")
    low, high = model.leak_windows()
    deck = model.leak_deck()
    assert deck_stop(deck) == pytest.approx(high[1])
    line = next(line for line in deck.splitlines() if line.startswith("blo "))
    assert lo_amplitude(line, low[1]) == pytest.approx(model.source_amplitude(model.LO_DBM))
    assert lo_amplitude(line, high[0]) == pytest.approx(
        model.source_amplitude(model.LO_DBM + model.LEAK_STEP_DBM))


def test_enabled_bias_written_out_with_its_nodeset():
    # the model bench's decks live in the run folder, so no include may stay
    text = model.enabled_text(core_stage=True)
    assert ".include" not in text.lower()
    assert ".nodeset" in text and "v(vb_rf)=" in text and "v(xdut.vb_rf)" not in text
