#!/usr/bin/env python3
"""Post of the gain bench: conversion gain and RF return loss at the setting that signoff ran."""

import os
import sys

import return_loss
import tone

SETTINGS = ("SIGNOFF_LO_FREQ", "SIGNOFF_IF_FREQ", "SIGNOFF_RF_DBM")
WINDOW = ["--from", "6e-9", "--to", "8e-9"]


def settings(environment):
    # Every setting must come from signoff. A default here could differ
    # from the deck's own and measure the wrong tone without a word.
    missing = [name for name in SETTINGS if name not in environment]
    if missing:
        raise ValueError("the gain bench needs " + ", ".join(missing)
                         + ", set lo_freq, if_freq and rf_dbm with --at")
    lo_freq, if_freq, rf_dbm = (float(environment[name]) for name in SETTINGS)
    if not (lo_freq > 0 and if_freq > 0):
        raise ValueError("lo_freq and if_freq must be positive")
    return lo_freq, if_freq, rf_dbm


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        lo_freq, if_freq, rf_dbm = settings(environment)
    except ValueError as error:
        print(f"gain_point.py: error: {error}", file=sys.stderr)
        return 1
    rf_freq = 2 * lo_freq + if_freq

    print(f"rf_freq_ghz = {rf_freq / 1e9:.6g}")
    status = tone.main(["if.txt", "--column", "1", "--minus", "2",
                        "--ohms", "50", *WINDOW, "--name", "gain_db",
                        "--freq", repr(if_freq), "--ref-dbm", repr(rf_dbm)])
    if status:
        return status
    return return_loss.main(["port.txt", "--voltage", "1", "--current", "2",
                             "--ohms", "50", *WINDOW,
                             "--name", "return_loss_db",
                             "--freq", repr(rf_freq)])


if __name__ == "__main__":
    sys.exit(main())
