#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    datasheet plots from a loop bench run folder
# ------------------------------------------------------------------------------
"""Writes doc/lock_transient.png and doc/tuning.png from the files that the
loop bench leaves in its run folder (settle.txt, vco_sweep*.txt/.spice)."""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure as lm  # noqa: E402

REF_PERIOD = 8e-9


def lock_transient(folder, vdd, output):
    wave = lm.read_wrdata(os.path.join(folder, "settle.txt"), ["ref", "fb", "vctl"])
    ref = lm.crossings(wave["time"], wave["ref"], vdd / 2)
    fb = lm.crossings(wave["time"], wave["fb"], vdd / 2)
    times, spacing = lm.edge_spacing(ref, fb, REF_PERIOD)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(times * 1e9, spacing * 1e12, ".-", markersize=2, linewidth=0.8)
    top.set_ylabel("FB - REF edge (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(wave["time"] * 1e9, wave["vctl"], linewidth=0.6)
    bottom.set_ylabel("VCTL (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, linewidth=0.3)
    figure.suptitle("Run settle, tt: loop closed with REF leading by 0.5 ns", fontsize=10)
    figure.tight_layout()
    figure.savefig(output)


def tuning(folder, output):
    with open(os.path.join(folder, "vco_sweep.spice")) as handle:
        deck = handle.read()
    grid = [float(value) for value in re.findall(r"alter vvctl dc=([0-9.]+)", deck)]
    band = sum((int(float(value) > 0.5) << int(bit)) for bit, value in
               re.findall(r"alter vband([0-3]) dc=([0-9.]+)", deck)[:4])
    rates = []
    for index in range(len(grid)):
        wave = lm.read_wrdata(os.path.join(folder, f"vco_sweep_{index}.txt"), ["outp", "outn"])
        rates.append(lm.frequency(wave["time"], wave["outp"] - wave["outn"], 0.0, 20))
    grid, rates = np.array(grid), np.array(rates)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(grid, rates / 1e9, "o-", markersize=3)
    axis.axhline(4.0, color="grey", linewidth=0.6)
    axis.set_xlabel("VCTL (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Run vco_sweep, tt: band {band} with its divider and converter loads",
                   fontsize=10)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/yerquadpll/spec/loop/tt"
    here = os.path.dirname(os.path.abspath(__file__))
    lock_transient(folder, 1.8, os.path.join(here, "lock_transient.png"))
    tuning(folder, os.path.join(here, "tuning.png"))


if __name__ == "__main__":
    main()
