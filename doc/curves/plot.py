#!/usr/bin/env python3
"""Draw the datasheet curves from the CSV files that collect.py writes."""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "slow_hot_low_r"]
STYLE = {"tt": "k-o", "slow_cold": "b-s", "slow_hot": "r-^", "fast_hot": "g-v", "slow_hot_low_r": "m-d"}
SIZE = (6.0, 3.6)
DPI = 100


def read(path):
    with open(path) as handle:
        first = handle.readline()
        if not first.startswith("#"):
            raise ValueError(f"{path}: no first line naming its run")
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def column(rows, name):
    return [float(row[name]) for row in rows]


def finish(figure, out, sources, note=""):
    if len(sources) > 2:
        sources = [sources[0].split("_")[0] + "_<corner>.csv"]
    text = "Data: " + ", ".join(f"doc/curves/{source}" for source in sources)
    text += " (make curves). The first line of each file names its run."
    if note:
        text = note + "\n" + text
    figure.text(0.01, 0.01, text, fontsize=6, va="bottom", ha="left")
    figure.tight_layout(rect=(0, 0.07 if not note else 0.1, 1, 1))
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def gain_and_return_loss(folder, out):
    present = [corner for corner in CORNERS if (folder / f"gain_{corner}.csv").is_file()]
    if not present:
        raise ValueError("no gain sweep")
    sources = [f"gain_{corner}.csv" for corner in present]

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in present:
        rows = read(folder / f"gain_{corner}.csv")
        axes.plot(column(rows, "rf_freq_ghz"), column(rows, "gain_db"), STYLE[corner],
                  label=corner, markersize=4)
    axes.set_xlabel("RF frequency (GHz), LO at (RF - 1 GHz)/2, 0 dBm")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain, -30 dBm RF, 1 GHz IF, whole block extracted")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    finish(figure, out / "curve_gain_rf.png", sources)

    figure, axes = plt.subplots(figsize=SIZE)
    for corner in present:
        rows = read(folder / f"gain_{corner}.csv")
        axes.plot(column(rows, "rf_freq_ghz"), column(rows, "return_loss_db"), STYLE[corner],
                  label=corner, markersize=4)
    axes.set_xlabel("RF frequency (GHz), LO on at (RF - 1 GHz)/2, 0 dBm")
    axes.set_ylabel("RF input return loss (dB)")
    axes.set_title("RF input return loss, -30 dBm RF, whole block extracted")
    axes.set_ylim(bottom=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, out / "curve_return_loss.png", sources)


def lo_drive(folder, out):
    present = [corner for corner in CORNERS if (folder / f"lodrive_{corner}.csv").is_file()]
    if not present:
        raise ValueError("no LO drive sweep")

    # gain and the RF return loss side by side, since both move with the LO
    figure, (gain, match) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    for corner in present:
        rows = read(folder / f"lodrive_{corner}.csv")
        gain.plot(column(rows, "lo_dbm"), column(rows, "gain_db"), STYLE[corner],
                  label=corner, markersize=4)
        match.plot(column(rows, "lo_dbm"), column(rows, "return_loss_db"), STYLE[corner],
                   label=corner, markersize=4)
    for axes in (gain, match):
        axes.set_xlabel("LO power available from 50 ohm (dBm), 29.5 GHz")
        axes.axvspan(-2, 2, color="0.9", zorder=0)
        axes.grid(True, alpha=0.3)
    gain.set_ylabel("Conversion gain at 60 GHz (dB)")
    match.set_ylabel("RF return loss at 60 GHz (dB)")
    match.set_ylim(bottom=0)
    gain.legend(fontsize=8)
    figure.suptitle("Against LO power, the rows' window shaded")
    finish(figure, out / "curve_gain_lo.png", [f"lodrive_{corner}.csv" for corner in present])


def if_response(folder, out):
    rows = read(folder / "ifresponse_tt.csv")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(column(rows, "if_freq_ghz"), column(rows, "gain_db"), STYLE["tt"],
              label="tt", markersize=4)
    axes.set_xlabel("IF frequency (GHz), LO at 29.5 GHz, RF at 59 GHz + IF")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("IF response, -30 dBm RF, whole block extracted")
    axes.set_xlim(left=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, out / "curve_if_response.png", ["ifresponse_tt.csv"])


def rapp_gain_db(rf_dbm, gain_db, p1db_dbm, smoothness):
    # the model's law, with amplitudes at the 50 ohm input plane
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))
    at_p1db = math.sqrt(2 * 50 * 1e-3 * 10 ** (p1db_dbm / 10))
    twice = 2 * smoothness
    saturation = at_p1db / (10 ** (twice / 20) - 1) ** (1 / twice)
    compressed = amplitude / (1 + (amplitude / saturation) ** twice) ** (1 / twice)
    return gain_db + 20 * math.log10(compressed / amplitude)


def compression(folder, out):
    rows = read(folder / "compression_tt.csv")
    sources = ["compression_tt.csv"]
    figure, axes = plt.subplots(figsize=SIZE)
    power = column(rows, "rf_dbm")
    axes.plot(power, column(rows, "gain_db"), "ko", label="transistors, tt", markersize=5)

    model = folder / "model_tt.csv"
    note = ""
    if model.is_file():
        # signoff prints the bench's figures without the bench's name
        figures = {row["figure"].removeprefix("model."): float(row["value"])
                   for row in read(model)}
        gain = figures["conversion_gain_60_db"]
        p1db = figures["input_p1db_dbm"]
        smoothness = figures["rapp_smoothness"]
        steps = 100
        line = [min(power) + (max(power) - min(power)) * step / steps for step in range(steps + 1)]
        axes.plot(line, [rapp_gain_db(level, gain, p1db, smoothness) for level in line], "b-",
                  label=f"model, tt (P1dB {p1db:.1f} dBm, p = {smoothness:.2g})")
        sources.append("model_tt.csv")
    else:
        note = "No model run is recorded yet, so the model's curve is not drawn."
    axes.set_xlabel("RF power available from 50 ohm (dBm), 60 GHz, LO 0 dBm")
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Compression at 60 GHz, whole block extracted")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(figure, out / "curve_compression.png", sources, note)


def wake(folder, out):
    rows = read(folder / "wake_slow_cold.csv")
    time = column(rows, "time_ns")
    figure, (logic, current) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True,
                                            gridspec_kw={"height_ratios": [2, 1]})
    for offset, name in enumerate(["en_v", "bias_en_v", "clamp_v", "ready_v"]):
        logic.plot(time, [value + 1.5 * (3 - offset) for value in column(rows, name)],
                   label=name.removesuffix("_v"))
        logic.text(time[0] + 1, 1.5 * (3 - offset) + 0.3, name.removesuffix("_v"), fontsize=8)
    logic.set_yticks([])
    logic.set_ylabel("1.2 V logic")
    logic.set_title("Wake-up at slow_cold, LO and RF off, whole block extracted")
    current.plot(time, column(rows, "tail_unit_ma"), "k-")
    current.set_ylabel("Tail unit (mA)")
    current.set_xlabel("Time (ns)")
    for axes in (logic, current):
        axes.grid(True, alpha=0.3)
    finish(figure, out / "curve_wake.png", ["wake_slow_cold.csv"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", type=Path, help="folder of the CSV files, doc/curves")
    parser.add_argument("out", type=Path, help="folder of the pictures, doc")
    args = parser.parse_args(argv)
    failed = []
    for draw in (gain_and_return_loss, lo_drive, if_response, compression, wake):
        try:
            draw(args.data, args.out)
        except (OSError, ValueError, KeyError) as error:
            failed.append(draw.__name__)
            print(f"plot.py: {draw.__name__}: {error}", file=sys.stderr)
    if failed:
        print("plot.py: error: not drawn: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
