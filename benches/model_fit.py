#!/usr/bin/env python3
"""Fit the real-number model's parameters from block simulations."""

import math
import re

import numpy as np

import tone

PORT_OHMS = 50.0


class FitError(Exception):
    pass


# Records

def read_record(path):
    try:
        return tone.read_record(path)
    except tone.RecordError as error:
        raise FitError(str(error)) from None


def tone_dbm(time, signal, start, stop, freqs, ohms=PORT_OHMS, current=False):
    """Power of each tone in a window, in dBm into ohms."""
    try:
        samples = tone.check_window(time, start, stop, freqs)
    except tone.RecordError as error:
        raise FitError(str(error)) from None
    amplitudes = tone.tone_amplitudes(time, signal, start, stop, freqs, samples)
    powers = []
    for freq, amplitude in zip(freqs, amplitudes):
        if not amplitude > 0:
            raise FitError(f"no tone at {freq:g} Hz in {start:g} to {stop:g} s")
        watts = amplitude**2 * ohms / 2 if current else amplitude**2 / (2 * ohms)
        powers.append(10 * math.log10(watts / 1e-3))
    return powers


def window_mean(time, signal, start, stop, points=20000):
    """Time average of a record over a window, from a uniform grid."""
    slack = 1e-6 * (stop - start)
    if not stop > start or start < time[0] - slack or stop > time[-1] + slack:
        raise FitError(f"window {start:g} to {stop:g} s is not inside the "
                       f"record, {time[0]:g} to {time[-1]:g} s")
    keep = np.append(time[1:] != time[:-1], True)
    grid = start + (np.arange(points) + 0.5) * ((stop - start) / points)
    return float(np.interp(grid, time[keep], signal[keep]).mean())


def differential(values, first, second):
    """Difference of two record vectors, counted from 1 as in tone.py."""
    try:
        return tone.select_signal(values, first, second)
    except tone.RecordError as error:
        raise FitError(str(error)) from None


# ngspice output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def echoed(text, name):
    """The value that a deck echoed as 'name = value', exactly once."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise FitError(f"{name} was printed {len(found)} times, expected once")
    value = float(found[0])
    if not math.isfinite(value):
        raise FitError(f"{name} is not finite")
    return value


# IF pole

def if_pole_hz(gain_low_db, gain_high_db, freq_low, freq_high):
    """One-pole corner from the gain at two IF frequencies.

    |H(f)|^2 = 1 / (1 + (f/fp)^2), so the droop D in dB between the two
    frequencies fixes fp^2 = (fh^2 - 10^(D/10) fl^2) / (10^(D/10) - 1).
    """
    if not freq_high > freq_low > 0:
        raise FitError("the IF frequencies must be positive and rising")
    droop = gain_low_db - gain_high_db
    if not droop > 0:
        raise FitError(f"the gain rises by {-droop:.3g} dB from "
                       f"{freq_low:g} to {freq_high:g} Hz, so no pole fits")
    ratio = 10 ** (droop / 10)
    limit = 10 * math.log10((freq_high / freq_low) ** 2)
    if not ratio < (freq_high / freq_low) ** 2:
        raise FitError(f"a droop of {droop:.3g} dB is more than one pole "
                       f"gives ({limit:.3g} dB)")
    return math.sqrt((freq_high**2 - ratio * freq_low**2) / (ratio - 1))


def pole_response_db(freq, pole_hz, reference_hz):
    """Gain of the one-pole response at freq, relative to reference_hz."""
    return 10 * math.log10((1 + (reference_hz / pole_hz) ** 2)
                           / (1 + (freq / pole_hz) ** 2))


# Compression

def rapp_compression_db(amplitude, saturation, smoothness):
    """Gain change of the Rapp law, in dB, at an input amplitude."""
    return -10 / smoothness * math.log10(
        1 + (amplitude / saturation) ** (2 * smoothness))


def rapp_fit(points, reference=0.0, smoothness_range=(0.3, 10.0), steps=100):
    """Saturation amplitude and smoothness from two compressed points.

    points holds (amplitude, compression_db) for two drive levels, the
    compression being the gain there less the gain at the reference
    amplitude (negative). The reference is the small-signal level, and its
    own small compression is allowed for. For a given smoothness p the first
    point fixes the saturation amplitude, and p is then found by bisection
    on the second point.
    """
    if len(points) != 2:
        raise FitError("the Rapp fit takes exactly two drive levels")
    (low, low_db), (high, high_db) = sorted(points)
    if not 0 <= reference < low < high:
        raise FitError("the drive levels must be positive, differ and lie "
                       "above the reference")
    if not high_db < low_db < 0:
        raise FitError(f"compression of {low_db:.3g} and {high_db:.3g} dB: "
                       "the gain must fall with drive at both levels")

    def relative(amplitude, saturation, p):
        change = rapp_compression_db(amplitude, saturation, p)
        if reference > 0:
            change -= rapp_compression_db(reference, saturation, p)
        return change

    def saturation(p):
        # the compression at low shrinks as the saturation amplitude grows
        smallest, largest = math.log(low * 1e-3), math.log(low * 1e9)
        if not relative(low, math.exp(smallest), p) < low_db < relative(low, math.exp(largest), p):
            raise FitError(f"no saturation amplitude gives {low_db:.3g} dB")
        for _ in range(steps):
            middle = (smallest + largest) / 2
            if relative(low, math.exp(middle), p) < low_db:
                smallest = middle
            else:
                largest = middle
        return math.exp((smallest + largest) / 2)

    def miss(p):
        return relative(high, saturation(p), p) - high_db

    smallest, largest = smoothness_range
    if miss(smallest) * miss(largest) > 0:
        raise FitError(f"no Rapp smoothness between {smallest} and {largest} "
                       f"gives {low_db:.3g} and {high_db:.3g} dB")
    for _ in range(steps):
        middle = math.sqrt(smallest * largest)
        if miss(smallest) * miss(middle) <= 0:
            largest = middle
        else:
            smallest = middle
    p = math.sqrt(smallest * largest)
    return saturation(p), p


def p1db_amplitude(saturation, smoothness):
    """Input amplitude at which the Rapp law is 1 dB down."""
    return saturation * (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))


def amplitude_dbm(amplitude, ohms=PORT_OHMS):
    return 10 * math.log10(amplitude**2 / (2 * ohms) / 1e-3)


def dbm_amplitude(dbm, ohms=PORT_OHMS):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


# Compression point of a power sweep

def p1db_from_sweep(input_dbm, gain_db):
    """Input power at which the gain first falls 1 dB under the gain at the
    lowest input, by linear interpolation between the two levels around it."""
    if len(input_dbm) != len(gain_db) or len(input_dbm) < 2:
        raise FitError("the sweep needs at least two levels, each with a gain")
    order = np.argsort(input_dbm)
    levels = np.asarray(input_dbm, dtype=float)[order]
    gains = np.asarray(gain_db, dtype=float)[order]
    if not np.isfinite(levels).all() or not np.isfinite(gains).all():
        raise FitError("the sweep holds a value that is not finite")
    if (np.diff(levels) == 0).any():
        raise FitError("the sweep repeats an input level")
    target = gains[0] - 1
    for index in range(1, len(levels)):
        if gains[index] <= target:
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    raise FitError(f"the gain stays within 1 dB up to {levels[-1]:g} dBm")


# 2LO leakage against LO power

def slope_db_per_db(low_dbm, low_out_dbm, high_dbm, high_out_dbm):
    if high_dbm == low_dbm:
        raise FitError("the two LO levels are the same")
    return (high_out_dbm - low_out_dbm) / (high_dbm - low_dbm)



# Gain against LO power

def lo_gain_law(gains, reference_dbm):
    """Slope and curvature of the model's LO law from the gain at three LO
    powers.

    gains maps LO power in dBm to conversion gain in dB, at one power below
    the reference, the reference and one above. The law is the parabola
    through the three, D(P) = a P + b P^2 with P the LO power less the
    reference, and (a, b) is returned.
    """
    if len(gains) != 3 or reference_dbm not in gains:
        raise FitError("the LO law takes the gain at three LO powers, the "
                       f"reference of {reference_dbm:g} dBm among them")
    for power, gain in gains.items():
        if not math.isfinite(power) or not math.isfinite(gain):
            raise FitError(f"the gain at {power:g} dBm of LO is {gain:g} dB")
    weak, strong = min(gains), max(gains)
    if not weak < reference_dbm < strong:
        raise FitError(f"the LO powers {weak:g}, {reference_dbm:g} and {strong:g} dBm "
                       "do not lie one below the reference and one above")
    # The pulse current of the push-push pair follows the LO swing, so a
    # weaker LO always gives less gain. A rise means swapped records.
    if not gains[weak] < gains[reference_dbm]:
        raise FitError(f"the gain rises from {gains[reference_dbm]:.3g} to "
                       f"{gains[weak]:.3g} dB as the LO falls to {weak:g} dBm")
    p_w, p_s = weak - reference_dbm, strong - reference_dbm
    d_w = gains[weak] - gains[reference_dbm]
    d_s = gains[strong] - gains[reference_dbm]
    curvature = (d_s / p_s - d_w / p_w) / (p_s - p_w)
    return d_w / p_w - curvature * p_w, curvature


def lo_gain_change_db(lo_dbm, slope, curvature, reference_dbm=0.0):
    """The model's gain change at an LO power, as model/strathmix_model.sv
    has it: the parabola, held at its turning point beyond it."""
    p = lo_dbm - reference_dbm
    if curvature != 0:
        turn = -slope / (2 * curvature)
        if (turn > 0 and p > turn) or (turn < 0 and p < turn):
            p = turn
    return slope * p + curvature * p * p


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise FitError("no values, or one that is not finite")
    return max(values, key=abs)
