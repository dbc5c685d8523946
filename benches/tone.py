#!/usr/bin/env python3
"""Measure tones in an ngspice wrdata record by a single-bin DFT."""

import argparse
import math
import os
import re
import sys
import warnings

import numpy as np

# Linear interpolation attenuates a tone by sinc^2(f step), about 0.07 dB at
# 20 record samples a period, so coarser records are refused.
SAMPLES_PER_PERIOD = 20
PERIOD_TOLERANCE = 0.01
MAX_GRID = 1 << 22
NAME_PATTERN = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")

EPILOG = """\
The record is the text that "wrdata FILE v(a) v(b) ..." writes, with or
without "linearize" first: one line a sample, and a pair of columns
"time value" for every vector. Columns are counted by vector, so
--column 1 is v(a) and --column 2 is v(b) above. --minus 2 reads
v(a) - v(b) and --mean 2 reads (v(a) + v(b))/2. --last takes the window
at the record's end, so that the same post serves a run of any length. A
relative FILE is
taken from $SIGNOFF_DIR when it is set.

Several tones can be read from one record in one call: give --name and
--freq once per tone, paired in order, and --ref-dbm either once for all
tones or once per tone. The window must hold a whole number of periods
of every tone, within 1% of a period, and the record step inside it must
be at most 1/20 of the shortest period (set tmax or the linearize step).

Output is one line "NAME = value" a tone. The value is the tone power in
dBm delivered into --ohms (A^2/2R for a voltage, I^2 R/2 with --current),
less --ref-dbm when given. With --peak the value is the peak amplitude in
volts, or amperes with --current.

example, conversion gain of a differential IF output:
  tone.py if.txt --column 1 --minus 2 --ohms 50 --from 10e-9 --to 12e-9 \\
      --name gain_60_db --freq 1e9 --ref-dbm -30
"""


class RecordError(Exception):
    pass


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="tone.py",
        description=__doc__,
        epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("file", metavar="FILE", help="wrdata record")
    parser.add_argument("--column", type=int, required=True, metavar="K",
                        help="signal vector, 1 for the first vector written")
    parser.add_argument("--minus", type=int, metavar="K",
                        help="vector subtracted from the signal (differential)")
    parser.add_argument("--mean", type=int, metavar="K",
                        help="vector averaged with the signal (common mode)")
    parser.add_argument("--from", dest="start", type=float,
                        metavar="SECONDS", help="window start")
    parser.add_argument("--to", dest="stop", type=float,
                        metavar="SECONDS", help="window end")
    parser.add_argument("--last", type=float, metavar="SECONDS",
                        help="window of this length at the record's end, "
                             "in place of --from and --to")
    parser.add_argument("--name", action="append", required=True,
                        help="figure name, once per tone")
    parser.add_argument("--freq", action="append", type=float, required=True,
                        metavar="HZ", help="tone frequency, once per tone")
    parser.add_argument("--ohms", type=float,
                        help="load the power is delivered into")
    parser.add_argument("--ref-dbm", action="append", type=float, default=[],
                        metavar="DBM", help="subtracted from the power")
    parser.add_argument("--current", action="store_true",
                        help="the vectors are currents")
    parser.add_argument("--peak", action="store_true",
                        help="print the peak amplitude instead of dBm")
    parser.add_argument("--difference", metavar="NAME",
                        help="also print the first tone's value less the "
                             "second's under NAME (two tones only)")
    args = parser.parse_args(argv)

    # option consistency
    if len(args.name) != len(args.freq):
        parser.error("give exactly one --freq for every --name")
    for name in args.name:
        if not NAME_PATTERN.fullmatch(name):
            parser.error(f"bad figure name {name!r}")
    if len(set(args.name)) != len(args.name):
        parser.error("figure names must differ")
    if any(not freq > 0 for freq in args.freq):
        parser.error("--freq must be positive")
    if args.last is not None:
        if args.start is not None or args.stop is not None:
            parser.error("--last excludes --from and --to")
        if not args.last > 0:
            parser.error("--last must be positive")
    elif args.start is None or args.stop is None:
        parser.error("give --from and --to, or --last")
    elif not args.stop > args.start:
        parser.error("--to must be later than --from")
    if args.column < 1 or any(vector is not None and vector < 1 for vector in (args.minus, args.mean)):
        parser.error("vectors are counted from 1")
    if args.minus is not None and args.mean is not None:
        parser.error("--minus and --mean exclude each other")
    if args.difference is not None:
        if len(args.name) != 2:
            parser.error("--difference takes exactly two tones")
        if not NAME_PATTERN.fullmatch(args.difference) or args.difference in args.name:
            parser.error(f"bad figure name {args.difference!r}")
    if args.column in (args.minus, args.mean):
        parser.error("--minus or --mean names the signal vector itself")
    if args.peak:
        if args.ohms is not None or args.ref_dbm:
            parser.error("--peak takes neither --ohms nor --ref-dbm")
    else:
        if args.ohms is None or not args.ohms > 0:
            parser.error("--ohms must be given and positive")
        if len(args.ref_dbm) not in (0, 1, len(args.name)):
            parser.error("give --ref-dbm once, or once for every --name")
    return args


def record_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(name):
        return os.path.join(folder, name)
    return name


def read_record(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")

    # comments=None so that a header or a stray '#' line is an error
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", UserWarning)
        try:
            table = np.loadtxt(path, comments=None, ndmin=2)
        except ValueError as error:
            raise RecordError(f"{path}: {error}") from None

    if table.size == 0:
        raise RecordError(f"{path}: no data")
    if table.shape[1] % 2:
        raise RecordError(f"{path}: {table.shape[1]} columns, "
                          "expected time and value pairs")
    if not np.isfinite(table).all():
        row = int(np.flatnonzero(~np.isfinite(table).all(axis=1))[0]) + 1
        raise RecordError(f"{path}: value not finite in data row {row}")

    # every vector must share the first time column
    time = table[:, 0]
    if not (table[:, 0::2] == time[:, None]).all():
        raise RecordError(f"{path}: time columns differ, "
                          "the vectors are not from one transient")
    if (np.diff(time) < 0).any():
        row = int(np.flatnonzero(np.diff(time) < 0)[0]) + 2
        raise RecordError(f"{path}: time goes back in data row {row}")
    return time, table[:, 1::2]


def select_signal(values, column, minus, mean=None):
    count = values.shape[1]
    for vector in (column, minus, mean):
        if vector is not None and vector > count:
            raise RecordError(f"vector {vector} asked for, "
                              f"the record holds {count}")
    signal = values[:, column - 1]
    if minus is not None:
        signal = signal - values[:, minus - 1]
    if mean is not None:
        signal = (signal + values[:, mean - 1]) / 2
    return signal


def check_window(time, start, stop, freqs):
    # leave room for the 9 digits that wrdata prints
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise RecordError(f"window {start:g} to {stop:g} s is not inside "
                          f"the record, {time[0]:g} to {time[-1]:g} s")

    for freq in freqs:
        periods = (stop - start) * freq
        if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise RecordError(f"window holds {periods:.4f} periods of "
                              f"{freq:g} Hz, not a whole number")

    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    if last - first < 2:
        raise RecordError("too few samples in the window")
    largest = float(np.diff(time[first:last + 1]).max())
    shortest = 1.0 / max(freqs)
    if largest > shortest / SAMPLES_PER_PERIOD:
        raise RecordError(f"record step {largest:.3g} s is coarser than 1/"
                          f"{SAMPLES_PER_PERIOD} of the {max(freqs):g} Hz "
                          "period, lower tmax or the linearize step")
    return last - first + 1


def tone_amplitudes(time, signal, start, stop, freqs, samples):
    # drop repeated time points, keeping the later value
    keep = np.append(time[1:] != time[:-1], True)
    time, signal = time[keep], signal[keep]

    # uniform grid, denser than the record so that nothing folds back
    length = stop - start
    periods = math.ceil(length * max(freqs))
    points = min(max(4 * samples, 32 * periods), MAX_GRID)
    offset = np.arange(points) * (length / points)
    grid = np.interp(start + offset, time, signal)

    # The mean is removed so that a DC level cannot leak into the bin when
    # the window is a little off whole periods.
    grid = grid - grid.mean()

    amplitudes = []
    for freq in freqs:
        phase = 2 * np.pi * freq * offset
        real = grid @ np.cos(phase)
        imaginary = grid @ np.sin(phase)
        amplitudes.append(2.0 / points * math.hypot(real, imaginary))
    return amplitudes


def figure_values(args, amplitudes):
    if args.peak:
        return amplitudes

    references = args.ref_dbm or [0.0]
    if len(references) == 1:
        references = references * len(amplitudes)
    values = []
    for amplitude, reference in zip(amplitudes, references):
        if amplitude == 0:
            raise RecordError("tone amplitude is exactly zero, "
                              "check the vector")
        if args.current:
            watts = amplitude**2 * args.ohms / 2
        else:
            watts = amplitude**2 / (2 * args.ohms)
        values.append(10 * math.log10(watts / 1e-3) - reference)
    return values


def main(argv=None):
    args = parse_arguments(argv)
    path = record_path(args.file)
    try:
        time, values = read_record(path)
        signal = select_signal(values, args.column, args.minus, args.mean)
        start, stop = args.start, args.stop
        if args.last is not None:
            start, stop = time[-1] - args.last, time[-1]
        samples = check_window(time, start, stop, args.freq)
        amplitudes = tone_amplitudes(time, signal, start, stop, args.freq, samples)
        results = figure_values(args, amplitudes)
    except RecordError as error:
        print(f"tone.py: error: {error}", file=sys.stderr)
        return 1

    for name, value in zip(args.name, results):
        print(f"{name} = {value:.6g}")
    if args.difference is not None:
        print(f"{args.difference} = {results[0] - results[1]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
