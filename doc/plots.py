#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    datasheet plots from a loop bench run folder
# ------------------------------------------------------------------------------
"""Writes doc/lock_transient.png, doc/step_response.png and doc/tuning.png
from the files that the loop bench leaves in its run folder (settle, step,
model_step and osc_table with their decks)."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

REF_PERIOD = 8e-9
TABLE_CYCLES = 12


def close_time(folder, run):
    """The time at which CP_EN rises in a run's deck."""
    with open(os.path.join(folder, f"{run}.spice")) as handle:
        found = re.search(r"^Vcp_en cp_en_drive 0 PWL\(0 \S+ (\S+) ", handle.read(), re.MULTILINE)
    if found is None:
        raise SystemExit(f"plots.py: no CP_EN step in {run}.spice")
    return float(found.group(1))


def spacing(folder, run, vectors, vdd):
    wave = measure.read_wrdata(os.path.join(folder, f"{run}.txt"), vectors)
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2)
    times, offsets = measure.edge_spacing(ref, fb, REF_PERIOD)
    return wave, times, offsets


def lock_transient(folder, vdd, output):
    wave, times, offsets = spacing(folder, "settle", ["ref", "fb", "vctl"], vdd)
    close = close_time(folder, "settle")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot((times - close) * 1e9, offsets * 1e12, ".-", markersize=2, linewidth=0.8)
    top.set_ylabel("FB - REF edge (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot((wave["time"] - close) * 1e9, wave["vctl"], linewidth=0.6)
    bottom.set_ylabel("VCTL (V)")
    bottom.set_xlabel("time from the close (ns)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("Run settle, tt (schematic, fitted oscillator): close from V_H, "
                    "REF leading by 0.5 ns", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def step_response(folder, vdd, output):
    _, times, offsets = spacing(folder, "step", ["ref", "fb", "osc", "vctl", "plate", "ivdd"],
                                vdd)
    close = close_time(folder, "step")
    model = np.loadtxt(os.path.join(folder, "model_step.txt"), ndmin=2)
    after = times > close

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot((times[after] - close) * 1e9, offsets[after] * 1e12, ".-", markersize=3,
              linewidth=0.8, label="transistors, run step")
    axis.plot(model[:, 0] * 1e9, model[:, 2] * 1e12, linewidth=0.8, label="model, model_step")
    axis.set_xlabel("time from the close (ns)")
    axis.set_ylabel("FB - REF edge (ps)")
    axis.set_title("REF 200 ps early at the close, tt", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def table_points(folder):
    """(band, VCTL, frequency) of every point of run osc_table."""
    with open(os.path.join(folder, "osc_table.spice")) as handle:
        deck = handle.read()
    points, bits, vctl = [], [0, 0, 0, 0], None
    for line in deck.splitlines():
        band_bit = re.match(r"alter vband([0-3]) dc=([0-9.]+)", line)
        level = re.match(r"alter vvctl dc=([0-9.]+)", line)
        written = re.match(r"wrdata (osc_table_\d+)\.txt", line)
        if band_bit:
            bits[int(band_bit.group(1))] = int(float(band_bit.group(2)) > 0.5)
        elif level:
            vctl = float(level.group(1))
        elif written:
            wave = measure.read_wrdata(os.path.join(folder, written.group(1) + ".txt"),
                                       ["osc", "d2"])
            rate = measure.frequency(wave["time"], wave["osc"], 0.0, TABLE_CYCLES)
            band = sum(bit << index for index, bit in enumerate(bits))
            points.append((band, vctl, rate))
    if not points:
        raise SystemExit("plots.py: no points in osc_table.spice")
    return points


def tuning(folder, output):
    points = table_points(folder)
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for band in sorted({point[0] for point in points}):
        curve = sorted((vctl, rate) for number, vctl, rate in points if number == band)
        axis.plot([vctl for vctl, _ in curve], [rate / 1e9 for _, rate in curve], "o-",
                  markersize=2, linewidth=0.6)
        axis.annotate(str(band), (curve[0][0], curve[0][1] / 1e9), fontsize=6,
                      xytext=(-10, 0), textcoords="offset points")
    axis.axhline(4.0, color="grey", linewidth=0.6)
    axis.set_xlabel("VCTL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Run osc_table, tt (schematic): every band at V_L, VDD/2 and V_H", fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/yerquadpll/spec/loop/tt"
    here = os.path.dirname(os.path.abspath(__file__))
    lock_transient(folder, 1.8, os.path.join(here, "lock_transient.png"))
    step_response(folder, 1.8, os.path.join(here, "step_response.png"))
    tuning(folder, os.path.join(here, "tuning.png"))


if __name__ == "__main__":
    main()
