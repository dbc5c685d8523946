#!/usr/bin/env python3
"""The model's testbench built in Icarus and in Verilator, each run against
the model's own equations."""

import argparse
import os
import sys

import model
import model_fit as fit

BUILD = os.path.join(model.ROOT, "build", "model")
ICARUS = os.path.join(BUILD, "strathmix_model_tb.vvp")
VERILATOR = os.path.join(BUILD, "strathmix_model_tb")

# A slow corner's fit, away from the module's defaults, so that a plusarg
# that one simulator fails to read shows in its gain.
PARAMS = {
    "conversion_gain_57_db": 8.0,
    "conversion_gain_60_db": 7.65,
    "conversion_gain_64_db": 7.1,
    "lo_gain_slope_db_per_db": 0.87,
    "lo_gain_curvature_db_per_db2": -0.069,
    "if_pole_hz": 11.7e9,
    "input_p1db_dbm": -16.2,
    "rapp_smoothness": 1.37,
    "lo2_leakage_dbm": -56.1,
    "lo2_leakage_slope_db_per_db": 1.25,
    "supply_current_enabled_ma": 15.0,
    "supply_current_lo_off_ma": 11.6,
    "supply_current_power_down_ua": 0.057,
}

# below the fitted window, at the reference, and past the parabola's turn
LO_DBM = (-4.0, 0.0, 8.0)


def expected_gain_db(params, lo_dbm):
    """Gain at 60 GHz, 1 GHz IF and the acceptance level from the model's
    equations."""
    smoothness = params["rapp_smoothness"]
    saturation = (fit.dbm_amplitude(params["input_p1db_dbm"])
                  / fit.p1db_amplitude(1.0, smoothness))
    return (params["conversion_gain_60_db"]
            + fit.lo_gain_change_db(lo_dbm, params["lo_gain_slope_db_per_db"],
                                    params["lo_gain_curvature_db_per_db2"])
            + fit.rapp_compression_db(fit.dbm_amplitude(model.RF_DBM), saturation, smoothness))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--icarus", default=ICARUS, help="testbench built by iverilog")
    parser.add_argument("--verilator", default=VERILATOR, help="testbench built by Verilator")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("model_simulators.py: error: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    simulators = (("icarus", ["vvp", "-n", args.icarus], args.icarus),
                  ("verilator", [args.verilator], args.verilator))
    deviations = []
    try:
        for name, command, built in simulators:
            if not os.path.isfile(built):
                raise model.BenchError(f"{built}: not built, run make model")
            for lo_dbm in LO_DBM:
                tag = f"_{name}_lo_{lo_dbm:+g}".replace("+", "p").replace("-", "m")
                _, gains = model.run_model_tb(folder, command, PARAMS, tag, model.RF_HZ,
                                              model.LO_HZ, lo_dbm, 2)
                deviation = gains[0] - expected_gain_db(PARAMS, lo_dbm)
                model.figure(f"{name}_deviation{tag[len(name) + 1:]}_db", deviation)
                deviations.append(deviation)
        model.figure("worst_deviation_db", fit.worst(deviations))
    except (model.BenchError, fit.FitError, OSError) as error:
        print(f"model_simulators.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
