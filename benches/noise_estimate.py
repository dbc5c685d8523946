#!/usr/bin/env python3
"""Estimate the noise figure at 60 GHz from the noise bench's small-signal runs."""

import argparse
import math
import os
import sys

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 50.0
CHECK_OHMS = 1e3
VBIC_PARTS = ("_rc", "_rci", "_rb", "_rbi", "_re", "_rbp", "_rs", "_ic", "_ib",
              "_ibep", "_iccp", "_1overfbe", "_1overfbep")
# Sources at the RF pair's collectors, which reach the IF directly and are
# counted in the 1 GHz run, not converted from the RF band
COLLECTOR_PARTS = ("_ic", "_rc", "_rci")
CHECKS = {"rsil": "n.xcheck_rsil.nr1", "rhigh": "n.xcheck_rhigh.nr1",
          "rppd": "n.xcheck_rppd.nr1"}
# the drawn block as extracted, its instance in the fixture, and the prefix
# of the core's inner nets in its flat netlist
EXTRACTED_BLOCK = "strathmix_analog"
BLOCK_INSTANCE = "xanalog"
CORE_NETS = "xcore_"

EPILOG = """\
The records are what "print all > FILE" writes after a noise analysis with
a summary (pts_per_summary 1): one line "name = value" a vector, every
density in V/sqrt(Hz). noise_60.txt and noise_58.txt are taken at the RF
pair's collectors at the signal and image frequencies, noise_if.txt at the
IF output at 1 GHz, and check_*.txt with check_op.txt hold the kit
resistors' check. Relative names are taken from $SIGNOFF_DIR.

At each RF frequency, the noise of every source except those at the RF
pair's collectors (collector shot noise, collector resistance, and the
core's resistors) is referred to the source voltage. In an extracted
strathmix_analog the core's resistors are those on a net inside the core,
read from the bench's cells.spice. The IF run's output
noise, less the 50 ohm load's own, is referred to the source through the
measured conversion gain (--gain-db, transducer gain into the 50 ohm
load). The image band is taken to convert with the signal band's gain,
and the bands at twice 2LO are left out.
"""


class NoiseError(Exception):
    pass


def read_densities(path):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            name, separator, value = line.rpartition(" = ")
            if not separator:
                raise NoiseError(f"{path}: line {number} is not 'name = value'")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise NoiseError(f"{path}: line {number} has no number") from None
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise NoiseError(f"{path}: no {name}")
    for name, value in values.items():
        if not math.isfinite(value) or (name.startswith(("onoise", "inoise")) and value < 0):
            raise NoiseError(f"{path}: {name} is {value}")
    return values


def device_totals(values, path):
    """Each device's output noise density squared, by device name."""
    names = [name[len("onoise_"):] for name in values
             if name.startswith("onoise_") and name != "onoise_spectrum"]
    parts = {name for name in names
             for other in names
             if name != other and name.startswith(other) and name[len(other)] in "_ "}
    totals = {name: values["onoise_" + name] ** 2 for name in names if name not in parts}

    # the devices must add up to the whole, or a name was misread
    whole = values["onoise_spectrum"] ** 2
    if whole <= 0 or abs(sum(totals.values()) - whole) > 0.01 * whole:
        raise NoiseError(f"{path}: device noise adds up to "
                         f"{sum(totals.values()):.4g}, the output to {whole:.4g}")
    return totals


def core_devices(folder):
    """Instance names of the core's devices in an extracted strathmix_analog,
    read from the bench's cells.spice: those on a net inside the core. The
    extraction renumbers them, so their names no longer say where they are.
    Without an extracted block the set is empty."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        return set()
    found, inside = set(), False
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1].lower() == EXTRACTED_BLOCK
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Xx" and any(word.lower().startswith(CORE_NETS) for word in words[1:]):
                found.add(words[0].lower())
    return found


def collector_side(name, values, core=()):
    """Squared density of a device's sources at the RF pair's collectors."""
    if name.startswith("q"):
        return sum(values.get("onoise_" + name + part, 0.0) ** 2 for part in COLLECTOR_PARTS)
    if ".xcore." in name or any(f".{BLOCK_INSTANCE}.{device}." in name for device in core):
        return values["onoise_" + name] ** 2
    return 0.0


def rf_input_noise(path, core=()):
    """Noise at the source voltage from the RF side, in V^2/Hz."""
    values = read_densities(path)
    totals = device_totals(values, path)
    if values["inoise_spectrum"] <= 0:
        raise NoiseError(f"{path}: no gain to the output")
    gain_squared = (values["onoise_spectrum"] / values["inoise_spectrum"]) ** 2
    rf_side = sum(total - collector_side(name, values, core) for name, total in totals.items())
    return rf_side / gain_squared


def if_output_noise(path, load):
    """Output noise at the IF, less the load's own, in V^2/Hz."""
    values = read_densities(path)
    totals = device_totals(values, path)
    if load not in totals:
        raise NoiseError(f"{path}: no noise from the load {load}")
    return sum(total for name, total in totals.items() if name != load)


def resistor_noise_ratio(kind, folder):
    """Kit resistor's noise against 4kTR, from a divider with a plain 1k."""
    path = os.path.join(folder, f"check_{kind}.txt")
    values = read_densities(path)
    operating = read_densities_plain(os.path.join(folder, "check_op.txt"))
    ratio = operating.get(f"v(check_{kind})")
    if ratio is None or not 0 < ratio < 1:
        raise NoiseError(f"check_op.txt: no divider voltage for {kind}")
    ohms = CHECK_OHMS * ratio / (1 - ratio)
    kit = values.get("onoise_" + CHECKS[kind])
    plain = values.get(f"onoise_rcheck_{kind}")
    if kit is None or plain is None or plain <= 0:
        raise NoiseError(f"{path}: no noise from the divider's resistors")
    # in a divider each resistor's output noise goes as 1/R
    return (kit / plain) ** 2 * ohms / CHECK_OHMS


def read_densities_plain(path):
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, separator, value = line.rpartition(" = ")
            if separator:
                values[name.strip()] = float(value)
    return values


def estimate(folder, gain_db, kelvin, load="rload"):
    def path(name):
        return os.path.join(folder, name)

    core = core_devices(folder)
    signal = rf_input_noise(path("noise_60.txt"), core)
    image = rf_input_noise(path("noise_58.txt"), core)
    gain_squared = 10 ** (gain_db / 10) / 4
    if_side = if_output_noise(path("noise_if.txt"), load) / gain_squared
    total = signal + image + if_side

    source = 4 * BOLTZMANN * kelvin * SOURCE_OHMS
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHMS
    if signal < source:
        raise NoiseError("the RF side is quieter than its own source")
    ssb = 1 + (total - source) / reference
    dsb = 1 + (total - 2 * source) / (2 * reference)
    return {
        "noise_figure_ssb_db": 10 * math.log10(ssb),
        "noise_figure_dsb_db": 10 * math.log10(dsb),
        "if_side_share": if_side / total,
        "image_share": image / total,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_estimate.py", description=__doc__,
                                     epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--gain-db", type=float, required=True,
                        help="measured conversion gain at 60 GHz")
    parser.add_argument("--temp", type=float, required=True,
                        help="simulation temperature in C")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = estimate(folder, args.gain_db, args.temp + 273.15)
        # A kit resistor that made no noise would hide the loads' share.
        for kind in CHECKS:
            ratio = resistor_noise_ratio(kind, folder)
            if not 0.8 < ratio < 1.25:
                raise NoiseError(f"{kind} makes {ratio:.3g} times the noise of its resistance")
            figures[f"{kind}_noise_ratio"] = ratio
    except NoiseError as error:
        print(f"noise_estimate.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
