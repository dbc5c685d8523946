#!/usr/bin/env python3
"""Collect the printed figures of the datasheet sweeps into small CSV files."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<settings>(?: \w+=\S+)*): (?P<figures>.*)$")
GAIN_COLUMNS = ["corner", "lo_freq_ghz", "if_freq_ghz", "lo_dbm", "rf_dbm",
                "rf_freq_ghz", "gain_db", "return_loss_db", "rf_pair_ma", "unit_peak_ma"]
GAIN_SWEEPS = {
    "gain_tt": 8, "gain_slow_cold": 8, "gain_slow_hot": 8, "gain_fast_hot": 8, "gain_slow_hot_low_r": 8,
    "lodrive_tt": 6, "lodrive_slow_cold": 6, "lodrive_slow_hot": 6, "lodrive_fast_hot": 6,
    "lodrive_slow_hot_low_r": 6, "ifresponse_tt": 7, "compression_tt": 8,
}
NOISE_COLUMNS = ["corner", "pumped_ma", "conv_gain_db", "noise_figure_ssb_db",
                 "noise_figure_dsb_db", "if_side_share", "image_share", "pumped_error_pct",
                 "rsil_noise_ratio", "rhigh_noise_ratio", "rppd_noise_ratio"]
WAKE_NODES = ["en_v", "bias_en_v", "clamp_v", "ready_v", "tail_unit_ma"]
WAKE_WINDOW_NS = (280.0, 420.0, 0.5)


class SweepError(Exception):
    pass


def read_runs(log_path):
    """Each printed run line as (bench, corner, settings, figures)."""
    if not log_path.is_file():
        raise SweepError(f"{log_path}: no such sweep log")
    runs = []
    netlists = None
    for line in log_path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            settings = dict(item.split("=", 1)
                            for item in match["settings"].split())
            # A figure printed several times in one run comes as a range
            # (a..b), which no curve reads, so it is kept out.
            figures = {}
            for item in match["figures"].split(", "):
                name, _, value = item.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    if ".." not in value:
                        raise SweepError(f"{log_path}: unread figure {item!r}") from None
            runs.append((match["bench"], match["corner"], settings, figures))
        elif line.startswith("Not a sign-off."):
            netlists = line.removeprefix("Not a sign-off.").strip()
    if not runs:
        raise SweepError(f"{log_path}: no run printed a figure")
    if netlists is None:
        raise SweepError(f"{log_path}: no closing line, the sweep did not finish")
    return runs, netlists


def header(folder, name, runs, netlists):
    """First line of a CSV: the command, the tree it ran on and its CPU time."""
    command_file = folder / f"{name}.cmd"
    if command_file.is_file():
        command, _, tree = command_file.read_text().strip().partition("\n")
    else:
        raise SweepError(f"{command_file}: no command recorded for the sweep")
    cpu_seconds = read_cpu(folder / f"{name}.cpu")
    # mismatch samples run beside the printed runs, and share the CPU time
    count = len(list((folder / name / "spec").glob("*/*/run.log"))) or len(runs)
    netlist_folder = folder / name / "netlists"
    if (netlist_folder / "strathmix_analog.spice").is_file():
        core = "whole strathmix_analog extracted"
    elif ((netlist_folder / "core.spice").is_file()
          and not (netlist_folder / "core.schematic.spice").is_file()):
        core = "core extracted"
    else:
        core = "core from its schematic"
    return (f"# {command} (make curves), tree {tree.strip() or 'unknown'}, "
            f"{count} runs, {cpu_seconds:.0f} s of CPU, {core}. {netlists.rstrip('.')}.")


def read_cpu(path):
    if not path.is_file():
        raise SweepError(f"{path}: no CPU time recorded")
    last = path.read_text().strip().splitlines()[-1].split()
    try:
        return float(last[0]) + float(last[1])
    except (IndexError, ValueError):
        raise SweepError(f"{path}: unread CPU time {' '.join(last)!r}") from None


def gain_rows(runs, expected):
    if len(runs) != expected:
        raise SweepError(f"{len(runs)} runs printed, {expected} expected")
    rows = []
    for bench, corner, settings, figures in runs:
        if bench != "gain":
            raise SweepError(f"a {bench} run in a gain sweep")
        missing = [name for name in ("gain_db", "return_loss_db", "rf_freq_ghz", "rf_pair_ma")
                   if name not in figures]
        if missing:
            raise SweepError(f"{corner} {settings}: no {', '.join(missing)}")
        lo_freq = float(settings["lo_freq"])
        if_freq = float(settings["if_freq"])
        if abs(figures["rf_freq_ghz"] - (2 * lo_freq + if_freq) / 1e9) > 1e-6:
            raise SweepError(f"{corner} {settings}: RF at {figures['rf_freq_ghz']} GHz")
        rows.append([corner, lo_freq / 1e9, if_freq / 1e9, float(settings["lo_dbm"]),
                     float(settings["rf_dbm"]), figures["rf_freq_ghz"],
                     figures["gain_db"], figures["return_loss_db"], figures["rf_pair_ma"],
                     figures.get("unit_peak_ma", "")])
    rows.sort(key=lambda row: (row[5], row[3], row[4]))
    return rows


def noise_rows(runs):
    rows = []
    for bench, corner, settings, figures in runs:
        missing = [name for name in NOISE_COLUMNS[3:] if name not in figures]
        if bench != "noise" or missing:
            raise SweepError(f"{bench} {corner}: no {', '.join(missing)}")
        rows.append([corner, float(settings["pumped_ma"]), float(settings["conv_gain_db"])]
                    + [figures[name] for name in NOISE_COLUMNS[3:]])
    return rows


def wake_rows(folder, name):
    # the run without mismatch, not the clamp row's samples
    records = [path for path in sorted((folder / name / "spec" / "wake").glob("*/wake.txt"))
               if "_sample_" not in path.parent.name]
    if len(records) != 1:
        raise SweepError(f"{folder / name}: {len(records)} wake records without mismatch, 1 expected")
    table = np.loadtxt(records[0], comments=None, ndmin=2)
    if table.shape[1] != 2 * len(WAKE_NODES) or not np.isfinite(table).all():
        raise SweepError(f"{records[0]}: not the five wake vectors")
    start, stop, step = WAKE_WINDOW_NS
    time_ns = np.arange(start, stop + step / 2, step)
    rows = [time_ns]
    for column in range(len(WAKE_NODES)):
        values = np.interp(time_ns * 1e-9, table[:, 0], table[:, 2 * column + 1])
        rows.append(values * (1e3 if WAKE_NODES[column].endswith("_ma") else 1))
    return np.column_stack(rows).tolist()


def write_csv(path, first_line, columns, rows, digits=6):
    with open(path, "w", newline="") as handle:
        handle.write(first_line + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([value if isinstance(value, str) else f"{value:.{digits}g}"
                             for value in row])


def collect(folder, out, names, log=print):
    failed = []

    def sweep(name, make):
        try:
            runs, netlists = read_runs(folder / f"{name}.log")
            columns, rows, extra = make(runs)
            first = header(folder, name, runs, netlists) + extra
            write_csv(out / f"{name}.csv", first, columns, rows)
            log(f"{name}: {len(rows)} rows")
        except (SweepError, KeyError, OSError, ValueError) as error:
            failed.append(name)
            log(f"{name}: {error}")

    def wake(runs):
        figures = runs[0][3]
        extra = (f" Printed: wake_ns = {figures['wake_ns']:.4g}, "
                 f"clamp_lead_ns = {figures['clamp_lead_ns']:.4g}.")
        return ["time_ns"] + WAKE_NODES, wake_rows(folder, "wake_slow_cold"), extra

    for name in names:
        if name in GAIN_SWEEPS:
            sweep(name, lambda runs, expected=GAIN_SWEEPS[name]:
                  (GAIN_COLUMNS, gain_rows(runs, expected), ""))
        elif name == "wake_slow_cold":
            sweep(name, wake)
        elif name.startswith("noise_"):
            sweep(name, lambda runs: (NOISE_COLUMNS, noise_rows(runs), ""))
        elif name == "model_tt":
            sweep(name, lambda runs: (["figure", "value"], sorted(runs[0][3].items()), ""))
        else:
            failed.append(name)
            log(f"{name}: not a datasheet sweep")
    return failed


def noise_settings(out, corner):
    """--at options of the noise bench, from the gain sweep's 60 GHz point."""
    with open(out / f"gain_{corner}.csv") as handle:
        handle.readline()
        rows = [row for row in csv.DictReader(handle) if float(row["rf_freq_ghz"]) == 60]
    if len(rows) != 1:
        raise SweepError(f"gain_{corner}.csv: {len(rows)} points at 60 GHz")
    return f"--at pumped_ma={rows[0]['rf_pair_ma']} --at conv_gain_db={rows[0]['gain_db']}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder of the sweeps, build/curves")
    parser.add_argument("out", type=Path, help="folder of the CSV files, doc/curves")
    parser.add_argument("--sweep", action="append", metavar="NAME",
                        help="collect this sweep alone (default: every curve sweep)")
    parser.add_argument("--noise-at", metavar="CORNER",
                        help="print the noise bench's --at options for CORNER and stop")
    args = parser.parse_args(argv)
    if args.noise_at:
        try:
            print(noise_settings(args.out, args.noise_at))
        except (SweepError, OSError, KeyError, ValueError) as error:
            print(f"collect.py: error: {error}", file=sys.stderr)
            return 1
        return 0

    names = args.sweep or [*GAIN_SWEEPS, "wake_slow_cold"]
    # The model bench belongs to another part of the project. Until its run
    # is recorded, the compression curve has transistor points alone.
    if not args.sweep:
        if (args.runs / "model_tt.log").is_file():
            names.append("model_tt")
        else:
            print("model_tt: no recorded model run, the compression curve gets no model line")
    failed = collect(args.runs, args.out, names)
    if failed:
        print("collect.py: error: sweeps not collected: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
