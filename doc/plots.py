#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
"""Usage: plots.py [SPEC] [--run TEXT] [--only NAME ...]

SPEC is the spec folder of a sign-off run (build/signoff/yerquadpll/spec).
"""

import argparse
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, HERE)
import measure  # noqa: E402
from run_label import RunLabelError, run_label  # noqa: E402

SPEC = "build/signoff/yerquadpll/spec"
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE = (8.0, 5.0)
DPI = 100

REF_PERIOD = 8e-9
CLOSE_VIEW_US = (-0.5, 4.0)
TARGET_LOW_GHZ = 3.90
TARGET_HIGH_GHZ = 4.10

TRACE_COLUMNS = ["time_s", "vctl_v", "frequency_hz", "pd", "band", "trim", "preset_en",
                 "preset_sel", "cp_en", "lock"]
SOURCES = [
    ("oscillator", "oscillator, its tail and bias"),
    ("pump", "pump and bias"),
    ("resistor", "filter resistor"),
    ("reference", "reference input and PFD"),
    ("feedback", "divider, converter, TSPC /8 and PFD"),
    ("output", "first /2, converters, spine buffers"),
]


class PlotError(RuntimeError):
    pass


# ==============================================================================
# Inputs
# ==============================================================================

def path_of(spec, *parts):
    path = os.path.join(spec, *parts)
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    return path


def text_of(spec, *parts):
    with open(path_of(spec, *parts)) as handle:
        return handle.read()


def printed(text, name, where):
    """The last 'name = value' line of a log, as a number."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise PlotError(f"{where} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise PlotError(f"{where} prints {name} = {found[-1]}") from None
    if not np.isfinite(value):
        raise PlotError(f"{where} prints {name} = {found[-1]}")
    return value


def netlist_label(text, where):
    """The netlist words that a bench prints beside its runs, e.g. 'schematic, quaddiv extracted'."""
    found = re.search(r"\((schematic[^()]*)\)", text)
    if found is None:
        raise PlotError(f"{where} names no netlist")
    return found.group(1)


def table(path, columns):
    """Rows of a whitespace table under a '# name name ...' header."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    header = [line for line in lines if line.startswith("# ")]
    if not header or header[-1][2:].split() != columns:
        raise PlotError(f"{path}: header is not '# {' '.join(columns)}'")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} finite columns, "
                        f"{len(columns)} expected")
    return {name: np.ascontiguousarray(data[:, index]) for index, name in enumerate(columns)}


def finish(figure, output):
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"plots.py: wrote {output}")


# ==============================================================================
# Tuning curves
# ==============================================================================

def tuning(spec, label, output):
    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=SIZE)
    words = None
    for axis, corner in zip(axes, CORNERS):
        log = text_of(spec, "model", corner, "command.log")
        where = f"model/{corner}/command.log"
        chosen = int(printed(log, "band", where))
        words = netlist_label(log, where)
        try:
            with open(path_of(spec, "model", corner, "params.json")) as handle:
                params = json.load(handle)
            bands = {entry["band"]: entry for entry in params["oscillator"]}
            presets = (params["presets"]["v_low"], params["presets"]["v_high"])
        except (ValueError, KeyError, TypeError) as error:
            raise PlotError(f"model/{corner}/params.json: {error}") from None
        if sorted(bands) != list(range(16)) or chosen not in bands:
            raise PlotError(f"model/{corner}/params.json holds bands {sorted(bands)}")

        axis.axhspan(TARGET_LOW_GHZ, TARGET_HIGH_GHZ, color="0.88", zorder=0)
        for level in presets:
            axis.axvline(level, color="0.5", linewidth=0.6, linestyle=":")
        for band, entry in sorted(bands.items()):
            vctl = np.asarray(entry["vctl"], dtype=float)
            rate = np.asarray(entry["frequency_hz"], dtype=float) / 1e9
            if vctl.size < 3 or vctl.size != rate.size:
                raise PlotError(f"model/{corner}/params.json: band {band} has "
                                f"{vctl.size} points")
            if band == chosen:
                axis.plot(vctl, rate, "o-", color=COLOURS[corner], linewidth=2.0,
                          markersize=3.5, zorder=3)
                axis.annotate(f"{band}", (vctl[-1], rate[-1]), fontsize=8, color=COLOURS[corner],
                              xytext=(3, -3), textcoords="offset points")
            else:
                axis.plot(vctl, rate, ".-", color="0.35", linewidth=0.7, markersize=3)
                if band in (0, 15):
                    axis.annotate(f"{band}", (vctl[-1], rate[-1]), fontsize=7, color="0.35",
                                  xytext=(3, -3), textcoords="offset points")
        axis.set_title(f"{corner}, band {chosen} calibrated", fontsize=9)
        axis.margins(x=0.12)
        axis.set_xlabel("VCTL (V)", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("oscillator frequency (GHz)", fontsize=9)
    figure.suptitle(f"Tuning of the 16 bands on transistors ({words})\n"
                    f"bench model, runs osc_table and osc_band, {label}", fontsize=9)
    figure.text(0.5, 0.012, "Every band at V_L − 1 mV, VDD/2 and V_H + 1 mV (dotted lines), "
                "the calibrated band (thick) also from 50 mV below to 50 mV above\nthe pump's "
                "compliance. The target range of 3.90 to 4.10 GHz is shaded.", ha="center",
                fontsize=8)
    figure.tight_layout(rect=(0, 0.06, 1, 0.96))
    finish(figure, output)


# ==============================================================================
# Lock from reset (model)
# ==============================================================================

def phases(trace):
    """(name, start, stop) of each step of the sequence in a trace, times in s."""
    time = trace["time_s"]
    end = float(time[-1])

    def first(mask, after=0.0):
        hits = np.flatnonzero(mask & (time >= after))
        return float(time[hits[0]]) if hits.size else None

    released = first(trace["pd"] == 0)
    counting = first(trace["preset_sel"] == 1)
    closed = first(trace["cp_en"] == 1)
    locked = first(trace["lock"] == 1)
    if None in (released, counting, closed, locked):
        raise PlotError("the trace does not reach release, the V_H count, the close and lock")
    changes = np.flatnonzero(np.diff(trace["band"]) != 0)
    searched = float(time[changes[-1] + 1]) if changes.size else released
    return [("search", released, searched), ("count V_L", searched, counting),
            ("count V_H", counting, closed), ("close", closed, locked), ("lock", locked, end)]


def lock_transient(spec, label, output):
    traces, logs = {}, {}
    for corner in CORNERS:
        traces[corner] = table(path_of(spec, "model", corner, "lock_trace.txt"), TRACE_COLUMNS)
        logs[corner] = text_of(spec, "model", corner, "model_all.log")
    words = netlist_label(text_of(spec, "model", "tt", "command.log"), "model/tt/command.log")

    figure = plt.figure(figsize=SIZE)
    grid = figure.add_gridspec(2, 2, width_ratios=(2, 1), height_ratios=(3, 2))
    rate_axis = figure.add_subplot(grid[0, 0])
    code_axis = figure.add_subplot(grid[1, 0], sharex=rate_axis)
    near_axis = figure.add_subplot(grid[0, 1])
    vctl_axis = figure.add_subplot(grid[1, 1], sharex=near_axis)

    for name, start, stop in phases(traces["tt"]):
        for axis in (rate_axis, code_axis):
            axis.axvspan(start * 1e6, stop * 1e6, color="0.93" if name in ("search", "close")
                         else "0.85", zorder=0, linewidth=0)
        rate_axis.text(0.5 * (start + stop) * 1e6, 1.01, name, fontsize=7, ha="center",
                       va="bottom", transform=rate_axis.get_xaxis_transform())

    for corner in CORNERS:
        trace, colour = traces[corner], COLOURS[corner]
        where = f"model/{corner}/model_all.log"
        lock_us = printed(logs[corner], "lock_us", where)
        running = trace["frequency_hz"] > 0
        time_us = trace["time_s"] * 1e6
        rate = np.where(running, trace["frequency_hz"] / 1e9, np.nan)
        rate_axis.plot(time_us, rate, color=colour, linewidth=0.8,
                       label=f"{corner}, lock {lock_us:.2f} µs")
        code_axis.step(time_us, trace["band"], where="post", color=colour, linewidth=0.9)
        code_axis.step(time_us, trace["trim"], where="post", color=colour, linewidth=0.9,
                       linestyle="--")

        closed = np.flatnonzero(trace["cp_en"] == 1)
        if closed.size == 0:
            raise PlotError(f"model/{corner}/lock_trace.txt: CP_EN never rises")
        close = trace["time_s"][closed[0]]
        after = (trace["time_s"] - close) * 1e6
        shown = (after >= CLOSE_VIEW_US[0]) & (after <= CLOSE_VIEW_US[1]) & running
        near_axis.plot(after[shown], (trace["frequency_hz"][shown] - 4e9) / 1e6, color=colour,
                       linewidth=0.8)
        vctl_axis.plot(after[shown], trace["vctl_v"][shown], color=colour, linewidth=0.8)

    rate_axis.axhline(4.0, color="0.4", linewidth=0.5)
    rate_axis.set_ylabel("frequency (GHz)", fontsize=9)
    rate_axis.legend(fontsize=7, loc="lower right")
    code_axis.set_ylabel("BAND —, TRIM - -", fontsize=9)
    code_axis.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    code_axis.set_xlabel("time from reset (µs)", fontsize=9)
    near_axis.set_ylabel("frequency − 4 GHz (MHz)", fontsize=9)
    near_axis.set_ylim(-40, 40)
    near_axis.set_xlim(*CLOSE_VIEW_US)
    vctl_axis.set_ylabel("VCTL (V)", fontsize=9)
    vctl_axis.set_xlabel("time from the close (µs)", fontsize=9)
    for axis in (rate_axis, code_axis, near_axis, vctl_axis):
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    plt.setp(rate_axis.get_xticklabels(), visible=False)
    plt.setp(near_axis.get_xticklabels(), visible=False)
    figure.suptitle(f"Lock from reset with band search and trim, model on block runs of the "
                    f"{words}\nbench model, run model_all, {label}; shaded steps at tt",
                    fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    finish(figure, output)


# ==============================================================================
# Settling run (transistor pump and filter, fitted oscillator)
# ==============================================================================

def deck_number(deck, pattern, where):
    found = re.search(pattern, deck, re.MULTILINE)
    if found is None:
        raise PlotError(f"{where}: no match for {pattern}")
    return float(found.group(1))


def settle_transient(spec, label, output):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    lead = None
    for corner in CORNERS:
        where = f"loop/{corner}"
        deck = text_of(spec, "loop", corner, "settle.spice")
        log = text_of(spec, "loop", corner, "command.log")
        vdd = deck_number(deck, r"^Vdd vdd 0 (\S+)", f"{where}/settle.spice")
        close = deck_number(deck, r"^Vcp_en cp_en_drive 0 PWL\(0 \S+ (\S+) ",
                            f"{where}/settle.spice")
        lead = deck_number(log, r"REF leading by ([0-9.]+) ns", f"{where}/command.log")
        settled = printed(log, "settle_ns", f"{where}/command.log")

        wave = measure.read_wrdata(path_of(spec, "loop", corner, "settle.txt"),
                                   ["ref", "fb", "vctl"])
        ref = measure.crossings(wave["time"], wave["ref"], vdd / 2)
        fb = measure.crossings(wave["time"], wave["fb"], vdd / 2)
        times, offsets = measure.edge_spacing(ref, fb, REF_PERIOD)
        colour = COLOURS[corner]
        top.plot((times - close) * 1e9, offsets * 1e12, ".-", color=colour, markersize=2,
                 linewidth=0.8, label=f"{corner}, settled in {settled:.1f} ns")
        bottom.plot((wave["time"] - close) * 1e9, wave["vctl"], color=colour, linewidth=0.6)

    top.axhline(0.0, color="0.4", linewidth=0.5)
    top.set_ylabel("FB − REF edge (ps)", fontsize=9)
    top.legend(fontsize=8)
    bottom.set_ylabel("VCTL (V)", fontsize=9)
    bottom.set_xlabel("time from the close (ns)", fontsize=9)
    for axis in (top, bottom):
        axis.tick_params(labelsize=8)
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Settling from V_H with REF leading by {lead:.1f} ns, bench loop run "
                    f"settle, {label}\nbias, PFD, pump and filter on transistors (schematic), "
                    "oscillator and /32 behavioural, fitted at each corner", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    finish(figure, output)


# ==============================================================================
# Step response (transistors against the model)
# ==============================================================================

def close_time(folder, run):
    """The time at which CP_EN rises in a run's deck."""
    with open(os.path.join(folder, f"{run}.spice")) as handle:
        found = re.search(r"^Vcp_en cp_en_drive 0 PWL\(0 \S+ (\S+) ", handle.read(), re.MULTILINE)
    if found is None:
        raise PlotError(f"no CP_EN step in {run}.spice")
    return float(found.group(1))


def spacing(folder, run, vectors, vdd):
    wave = measure.read_wrdata(os.path.join(folder, f"{run}.txt"), vectors)
    ref = measure.crossings(wave["time"], wave["ref"], vdd / 2)
    fb = measure.crossings(wave["time"], wave["fb"], vdd / 2)
    times, offsets = measure.edge_spacing(ref, fb, REF_PERIOD)
    return wave, times, offsets


def step_response(spec, label, output):
    folder = os.path.dirname(path_of(spec, "loop", "tt", "step.txt"))
    _, times, offsets = spacing(folder, "step", ["ref", "fb", "osc", "vctl", "plate", "ivdd"],
                                1.8)
    close = close_time(folder, "step")
    try:
        model = np.loadtxt(path_of(spec, "loop", "tt", "model_step.txt"), ndmin=2)
    except ValueError as error:
        raise PlotError(f"loop/tt/model_step.txt: {error}") from None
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
    finish(figure, output)


# ==============================================================================
# Phase noise by source (model estimate)
# ==============================================================================

def phase_noise(spec, label, output):
    columns = ["offset_hz"] + [name for name, _ in SOURCES] + ["total"]
    spectra, jitter = {}, {}
    for corner in CORNERS:
        spectra[corner] = table(path_of(spec, "model", corner, "phase_noise.txt"), columns)
        log = text_of(spec, "model", corner, "model_all.log")
        where = f"model/{corner}/model_all.log"
        jitter[corner] = {name: printed(log, f"jitter_{name}_ps", where) for name, _ in SOURCES}
        jitter[corner]["total"] = printed(log, "jitter_ps", where)
    words = netlist_label(text_of(spec, "model", "tt", "command.log"), "model/tt/command.log")

    styles = {name: (f"C{index}", "-" if index < 3 else "--")
              for index, (name, _) in enumerate(SOURCES)}
    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=SIZE)
    for axis, corner in zip(axes, CORNERS):
        spectrum = spectra[corner]
        for name, _ in SOURCES:
            colour, line = styles[name]
            axis.semilogx(spectrum["offset_hz"], spectrum[name], color=colour, linestyle=line,
                          linewidth=1.0)
        axis.semilogx(spectrum["offset_hz"], spectrum["total"], color="black", linewidth=1.8)
        axis.set_title(f"{corner}: {jitter[corner]['total']:.3f} ps rms, estimate", fontsize=9)
        axis.set_xlabel("offset from 4 GHz (Hz)", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("L(f) (dBc/Hz)", fontsize=9)

    handles = []
    for name, words_of_source in SOURCES + [("total", "total")]:
        colour, line = styles.get(name, ("black", "-"))
        figures = " / ".join(f"{jitter[corner][name]:.3f}" for corner in CORNERS)
        handles.append(plt.Line2D([], [], color=colour, linestyle=line,
                                  linewidth=1.8 if name == "total" else 1.0,
                                  label=f"{words_of_source}: {figures} ps"))
    figure.legend(handles=handles, loc="lower center", ncol=2, fontsize=7.5, frameon=False,
                  title=f"rms jitter 10 kHz to 62.5 MHz, {' / '.join(CORNERS)}",
                  title_fontsize=7.5)
    figure.suptitle(f"Phase noise by source, an estimate from device noise and simulated "
                    f"sensitivities (model)\non block runs of the {words}; bench model, runs "
                    f"noise_* and model_all, {label}", fontsize=9)
    figure.tight_layout(rect=(0, 0.2, 1, 0.93))
    finish(figure, output)


# ==============================================================================
# Main
# ==============================================================================

PLOTS = {
    "tuning": (tuning, "tuning.png"),
    "lock_transient": (lock_transient, "lock_transient.png"),
    "settle_transient": (settle_transient, "settle_transient.png"),
    "step_response": (step_response, "step_response.png"),
    "phase_noise": (phase_noise, "phase_noise.png"),
}


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("spec", nargs="?", default=SPEC)
    parser.add_argument("--run", help="words that name the run (default: its commit)")
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS))
    arguments = parser.parse_args()
    try:
        if not os.path.isdir(arguments.spec):
            raise PlotError(f"{arguments.spec} is not a folder")
        label = run_label(arguments.spec, arguments.run)
        for name in arguments.only or PLOTS:
            function, file_name = PLOTS[name]
            function(arguments.spec, label, os.path.join(HERE, file_name))
    except (PlotError, RunLabelError, measure.MeasureError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
