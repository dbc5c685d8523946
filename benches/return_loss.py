#!/usr/bin/env python3
"""Measure the return loss of a port from its voltage and current in an ngspice wrdata record."""

import argparse
import math
import sys

import numpy as np

import tone

EPILOG = """\
The record is read as tone.py reads it: wrdata pairs of time and value,
vectors counted from 1, and a relative FILE taken from $SIGNOFF_DIR. One
vector is the port voltage and another the current flowing into the port.
The incident and reflected waves are (v + Z i)/2 and (v - Z i)/2 with Z
given by --ohms, and the return loss is the ratio of their tones at --freq
in dB, positive for a port that takes more than it sends back. The window
must hold a whole number of periods, as in tone.py.

example, RF input at 60 GHz with the current written as -i(vrf):
  return_loss.py port.txt --voltage 1 --current 2 --ohms 50 \\
      --from 6e-9 --to 8e-9 --name return_loss_db --freq 60e9
"""


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        prog="return_loss.py",
        description=__doc__,
        epilog=EPILOG,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("file", metavar="FILE", help="wrdata record")
    parser.add_argument("--voltage", type=int, required=True, metavar="K",
                        help="port voltage vector")
    parser.add_argument("--current", type=int, required=True, metavar="K",
                        help="vector of the current into the port")
    parser.add_argument("--ohms", type=float, required=True,
                        help="reference impedance")
    parser.add_argument("--from", dest="start", type=float, required=True,
                        metavar="SECONDS", help="window start")
    parser.add_argument("--to", dest="stop", type=float, required=True,
                        metavar="SECONDS", help="window end")
    parser.add_argument("--name", required=True, help="figure name")
    parser.add_argument("--freq", type=float, required=True, metavar="HZ",
                        help="tone frequency")
    args = parser.parse_args(argv)

    if not tone.NAME_PATTERN.fullmatch(args.name):
        parser.error(f"bad figure name {args.name!r}")
    if args.voltage < 1 or args.current < 1:
        parser.error("vectors are counted from 1")
    if args.voltage == args.current:
        parser.error("--voltage and --current name the same vector")
    if not args.ohms > 0:
        parser.error("--ohms must be positive")
    if not args.freq > 0:
        parser.error("--freq must be positive")
    if not args.stop > args.start:
        parser.error("--to must be later than --from")
    return args


def return_loss_db(time, voltage, current, ohms, start, stop, freq):
    samples = tone.check_window(time, start, stop, [freq])
    incident = (voltage + ohms * current) / 2
    reflected = (voltage - ohms * current) / 2
    (incident_amplitude,) = tone.tone_amplitudes(time, incident, start, stop,
                                                 [freq], samples)
    (reflected_amplitude,) = tone.tone_amplitudes(time, reflected, start, stop,
                                                  [freq], samples)
    if incident_amplitude == 0:
        raise tone.RecordError("no incident wave at the frequency, "
                               "check the vectors")
    if reflected_amplitude == 0:
        raise tone.RecordError("reflected wave is exactly zero, "
                               "check the vectors")
    return 20 * math.log10(incident_amplitude / reflected_amplitude)


def main(argv=None):
    args = parse_arguments(argv)
    path = tone.record_path(args.file)
    try:
        time, values = tone.read_record(path)
        voltage = tone.select_signal(values, args.voltage, None)
        current = tone.select_signal(values, args.current, None)
        value = return_loss_db(time, voltage, current, args.ohms,
                               args.start, args.stop, args.freq)
    except tone.RecordError as error:
        print(f"return_loss.py: error: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
