#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    block characterisation, loop model and transistor loop runs
# ------------------------------------------------------------------------------
"""Benches `model` and `loop`, run once for each corner by sign-off.

Reads SIGNOFF_HEADER (corner models) and SIGNOFF_NETLIST (the blocks), works
in SIGNOFF_DIR and prints its figures as 'name = value' lines.
"""

import json
import os
import re
import resource
import subprocess
import sys
from typing import NamedTuple

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import divider  # noqa: E402
import noise  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import spur  # noqa: E402

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "build", "bin", "pllmodel")

F_TARGET = 4.000e9
REFERENCE_HZ = 125e6
RATIO = 32
REF_PERIOD = 1.0 / REFERENCE_HZ
REF100_HZ = 100e6
REF100_RATIO = 40
TMAX = 1.0 / (50 * F_TARGET)
# The settling run's oscillator computes its own edges and the PFD's edges
# set their own steps, so TMAX only bounds the quiet part of each cycle. At
# a fiftieth of the reference period (160 ps) in place of 40 ps it took 29 %
# less CPU at tt and ss. The oscillator integrates its phase over each step,
# so the locked spacing moved by 0.3 ps and the settling time at ss, on a
# slow tail, from 836.1 to 820.1 ns.
SETTLE_STEPS = 50
REF_EDGE = 100e-12
REF_SOURCE_OHM = 50
FB_EDGE = 50e-12


# oscillator table, the wide grid as ratios of VDD
PRESET_GUARD = 1e-3
CALIBRATED_BAND = (0.20, 0.25, 0.40, 0.60, 0.78, 0.85)
COMPLIANCE_GUARD = 0.05
SEARCH_MARGIN = 20e6
COUNT_HZ = 10e6
POINT_RUN = 5.5e-9
POINT_CYCLES = 12
DIVIDED_AFTER = 2.5e-9

# VCTL step for the varactor capacitance; the after-window waits about four of
# the varactor gates' 6 ns bias time constants
CAP_BAND = 8
CAP_RATIO = 0.50
CAP_STEP = 0.02
CAP_AT = 15e-9
CAP_STOP = 40e-9
CAP_WINDOW = 2e-9

# The same run gives the varactor gates' lag-lead from the stepped copy's
# phase lead over the still one, fitted from LAG_FROM with the step at the
# middle of its ramp.
CAP_RAMP = 0.5e-9
LAG_FROM = 5e-9
LAG_POLE = (0.3e-9, 15e-9)

# tank swing of an oscillator point, over its last 2 ns
SWING_WINDOW = 2e-9
SWING_CYCLES = 4

# Feedback path from a 4.0 GHz sine at the tank's swing to FB at the PFD
# input, read over the LATENCY_EDGES FB edges that follow its first edge past
# LATENCY_FIRST_AFTER. The run pauses a reference period past that time, finds
# the first edge and goes on only to the window's end, so it reaches the edges
# however late the first one comes (at ff it falls a cycle later than at tt).
# The PFD and pump delays come from the detector's runs. Each ratio runs in
# the same session, RATE low for 32 and high for 40, under its own run name.
LATENCY_FIRST_AFTER = 3e-9
LATENCY_EDGES = 2
LATENCY_TRIM = 8
LATENCY_GUARD = 1e-9
RATE_HIGH = {RATIO: False, REF100_RATIO: True}
LATENCY_RUNS = {RATIO: "latency", REF100_RATIO: "latency_ref100"}

FREE_RUN = 30e-9
FREE_DECAY = 1e9
FREE_WINDOW = 6e-9
FREE_SWING = 0.2
FREE_CYCLES = 4
# a stage that holds a state stands in the model as a divider too slow to count
HELD_HZ = 1.0
STARTUP_RELEASE = 10e-9
STARTUP_RUN = 10e-6
STARTUP_SHARE = 0.95

# closed-loop runs
PRE_RUN = 60e-9
CLOSE_AFTER = 40e-9
PHASE_ERROR = 0.5e-9
HOLD_EDGES = 64
SETTLE_BAND = 5e-12
STEP = 0.2e-9
LOCK_CYCLES = 10
LOCK_LATE = 20e-12


class Mode(NamedTuple):
    prefix:       str
    reference_hz: float
    ratio:        int
    rate:         int

    @property
    def period(self):
        return 1.0 / self.reference_hz


MODES = (
    Mode("",        125e6, 32, 0),
    Mode("ref100_", 100e6, 40, 1),
)

# The settling run stops once the spacing has held its band for the hold
# window and HOLD_GUARD cycles more, so that the window does not start on the
# band's edge. It is checked every SETTLE_CHECK cycles and ends at the latest
# when a settling time at the rows' limit would have its held cycles.
HOLD_GUARD = 8
SETTLE_CHECK = 8
SETTLE_LIMIT = 2000e-9

# The whole-PLL runs place REF inside the run, with no open run of their own.
# REF runs from an eighth of a period until the run pauses at PLACE_AT and
# again an eighth of a period after the next FB edge. REF is then held low
# and restarts so that it leads the FB edge after that by the run's lead, and
# the loop closes half a period before that edge. The step run's close comes
# after 36 ns because the whole PLL's frequency, read over the cycles before
# the close, still drifts as the tank's kick relaxes. Closed at 23.3 ns, the
# run read pll_offset_mhz -0.893 in place of -0.279 and agreement_pct 15.43
# in place of 13.61 at tt.
STEP_PLACE_AT = 32e-9
LOCK_PLACE_AT = 10e-9
PROVISIONAL_SHARE = 1 / 8
PLACE_AFTER_EDGE = 1 / 8
RESET_EDGE_AFTER = 0.1e-9
RUNNING_CYCLES = 24
FAR_NS = 1e6

# The step run pauses once a reference cycle and stops one cycle after the
# later of its own undershoot minimum and the model's, since the response's
# timing moves with the pump and filter (at tt on the 27 kOhm filter the
# transistors still fell at 236 ns from the close). A tran with TMAX takes the
# same steps whatever its stop time, and a pause moved later edges by under
# 0.01 ps at tt.
UNDERSHOOT_TAIL = REF_PERIOD
STEP_RUN_MOST = 480e-9
MODEL_STEP_RUN = 480e-9


class BenchError(RuntimeError):
    pass


class MissingBand(BenchError):
    """pllmodel reached a band that the parameter file gives no table for."""

    def __init__(self, band):
        super().__init__(f"pllmodel reached band {band}, which has no oscillator table")
        self.band = band


# ==============================================================================
# ngspice
# ==============================================================================

def spice_run(name, body, corner):
    """Runs one deck in the bench's folder, keeps its CPU seconds and returns its log."""
    text, corner["cpu"][name] = spice.run(name, body, corner)
    return text


def printed(text, names, run):
    """Values that a deck printed as 'name = value'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if not found:
            raise BenchError(f"run {run} printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"run {run} printed {name} = {found[-1]}") from None
        if not np.isfinite(values[name]):
            raise BenchError(f"run {run} printed {name} = {found[-1]}")
    return values


def wave(corner, name, vectors):
    return measure.read_wrdata(os.path.join(corner["dir"], f"{name}.txt"), vectors)


def drive(net, level):
    """A logic level through 100 ohm."""
    return f"V{net} {net}_drive 0 {level:.4f}\nR{net} {net}_drive {net} 100"


def drive_step(net, start, stop, at):
    """A logic input that changes at a given time, through 100 ohm."""
    return (f"V{net} {net}_drive 0 PWL(0 {start:.4f} {at:.6e} {start:.4f} "
            f"{at + REF_EDGE:.6e} {stop:.4f})\nR{net} {net}_drive {net} 100")


def code_drives(vdd, prefix, code):
    return [drive(f"{prefix}{bit}", ((code >> bit) & 1) * vdd) for bit in range(4)]


def code_alters(vdd, prefix, code):
    return [f"alter v{prefix}{bit} dc={((code >> bit) & 1) * vdd:.4f}" for bit in range(4)]


BIAS = "Xbias vdd 0 pd ib_vco ib_div iref_cp bias"

# A symmetric netlist holds the balanced states that mismatch breaks in
# silicon. A 0.2 V tank kick left band 9 within 0.3 MHz of a 7.5 ns run after
# 5.5 ns, where 0.1 V and 0.3 V left 2 to 3 MHz. Without its own kick the
# second divider stage took 5.5 ns to start at ss.
KICK = ".ic v(outp)=0.70 v(outn)=0.50 v(ph_i)=1.29 v(ph_ib)=1.27 v(d2p)=1.2 v(d2n)=0.4"

DIVIDER = [
    "Xdiv vdd 0 outp outn ph_i ph_ib ph_q ph_qb d2p d2n ib_div quaddiv",
]

CONVERTERS = [
    "Xc0 vdd 0 ph_i ph_ib c_i cml2cmos",
    "Xc1 vdd 0 ph_ib ph_i c_ib cml2cmos",
    "Xc2 vdd 0 ph_q ph_qb c_q cml2cmos",
    "Xc3 vdd 0 ph_qb ph_q c_qb cml2cmos",
    "Xc4 vdd 0 d2p d2n c_d2 cml2cmos",
]


# ==============================================================================
# Oscillator
# ==============================================================================

def oscillator_deck(points, vdd, name):
    """Oscillator with its divider, VCTL through 10 Mohm on the filter.

    The filter keeps the varactors' ripple on VCTL as in the loop. The idle
    pump and the converters behind the divider are left out: together they
    moved band 8 by 0.23 MHz at tt and cost two fifths of the run. The points
    follow each other without a reset, which read the kit's models again
    before every point (0.6 s a point at tt) for the same waveforms.
    """
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        "Vpd pd 0 0",
        BIAS,
        "Vvctl vctl_set 0 0.9",
        "Rvctl vctl_set vctl 10meg",
        "Xlpf vdd 0 vctl 0 0 lpf",
        "Cw_vctl vctl 0 15f",
        *code_drives(vdd, "band", 0),
        "Xvco vdd 0 ct outp outn vctl band3 band2 band1 band0 ib_vco vco",
        "Xcoil outp outn ct 0 coil",
        "Cw_outp outp 0 12f",
        "Cw_outn outn 0 12f",
        *DIVIDER,
        KICK,
        ".control",
        "set wr_singlescale",
    ]
    for index, (band, vctl) in enumerate(points):
        body += code_alters(vdd, "band", band)
        body += [
            f"alter vvctl dc={vctl:.5f}",
            f"tran 1p {POINT_RUN:.4e} 0 {TMAX:.4e}",
            f"wrdata {name}_{index}.txt v(outp,outn) v(d2p,d2n) v(outp) v(outn)",
            "destroy all",
        ]
    body += [".endc", ""]
    return "\n".join(body)


def oscillator_points(corner, name, points):
    """Frequency, tank swing and whether the divider divided by 4, of each (band, VCTL) point."""
    spice_run(name, oscillator_deck(points, corner["vdd"], name), corner)
    results = []
    for index, (band, vctl) in enumerate(points):
        columns = wave(corner, f"{name}_{index}", ["osc", "d2", "outp", "outn"])
        rate = measure.frequency(columns["time"], columns["osc"], 0.0, POINT_CYCLES)
        tank = measure.tank_swing(columns["time"], columns["outp"], columns["outn"],
                                  SWING_WINDOW, SWING_CYCLES)
        divided = measure.crossings(columns["time"], columns["d2"], 0.0)
        divided = divided[divided > DIVIDED_AFTER]
        passed = False
        if divided.size >= 2:
            edges = [measure.crossings(columns["time"], columns["osc"], 0.0, rising)
                     for rising in (True, False)]
            passed = measure.fewest_count_errors(divided, *edges, 4) == 0
        results.append({"band": band, "vctl": vctl, "frequency": rate, "divides": passed,
                        "swing": tank["swing"], "common": tank["common"]})
    return results


def oscillator_table(points, span):
    """Per band, VCTL rising with its frequencies, falling at least across the span.

    Outside the presets the curve may flatten and turn: at ff band 4 rose by
    0.5 MHz from 0.38 to 0.13 V, below the lowest varactor step.
    """
    table = {}
    for point in points:
        entry = table.setdefault(point["band"], {})
        entry[point["vctl"]] = point["frequency"]
    result = {}
    for band, entry in table.items():
        grid = sorted(entry)
        rates = [entry[vctl] for vctl in grid]
        inside = [rate for vctl, rate in zip(grid, rates) if span[0] <= vctl <= span[1]]
        if len(inside) < 2 or np.any(np.diff(inside) >= 0):
            raise BenchError(f"band {band}: frequency does not fall as VCTL rises from "
                             f"{span[0]:.3f} to {span[1]:.3f} V: "
                             + ", ".join(f"{rate / 1e9:.4f}" for rate in inside))
        result[band] = {"vctl": grid, "frequency_hz": rates}
    return result


def varactor_capacitance(corner):
    """Charge the oscillator draws from VCTL for a small step, over the step, and
    the varactor gates' lag-lead behind VCTL.

    Two copies run side by side, one with the step, so the slow drift of the
    varactor gates after the start-up kick cancels in their difference. The
    stepped copy's phase lead over the still one, in seconds, gives the
    lag-lead: the lead's final slope is the frequency step over the rate.
    """
    vdd = corner["vdd"]
    vctl = CAP_RATIO * vdd
    body = [f"Vdd vdd 0 {vdd:.4f}", "Vpd pd 0 0", *code_drives(vdd, "band", CAP_BAND)]
    for copy, step in (("still", 0.0), ("stepped", CAP_STEP)):
        body += [
            f"Xbias_{copy} vdd 0 pd ib_vco_{copy} ib_div_{copy} iref_cp_{copy} bias",
            f"Vpark_{copy} ib_div_{copy} 0 0.7",
            f"Vvctl_{copy} vctl_{copy} 0 PWL(0 {vctl:.5f} {CAP_AT:.4e} {vctl:.5f} "
            f"{CAP_AT + CAP_RAMP:.4e} {vctl + step:.5f})",
            f"Xvco_{copy} vdd 0 ct_{copy} outp_{copy} outn_{copy} vctl_{copy} band3 band2 band1 "
            f"band0 ib_vco_{copy} vco",
            f"Xcoil_{copy} outp_{copy} outn_{copy} ct_{copy} 0 coil",
            f"Cw_outp_{copy} outp_{copy} 0 12f",
            f"Cw_outn_{copy} outn_{copy} 0 12f",
        ]
    body += [
        ".ic v(outp_still)=0.75 v(outn_still)=0.45 v(outp_stepped)=0.75 v(outn_stepped)=0.45",
        ".control",
        "set wr_singlescale",
        f"tran 1p {CAP_STOP:.4e} 0 {TMAX:.4e}",
        "wrdata osc_cap.txt v(outp_still,outn_still) v(outp_stepped,outn_stepped)",
        "let charge = integ(i(vvctl_still)) - integ(i(vvctl_stepped))",
        f"meas tran moved avg charge from={CAP_STOP - CAP_WINDOW:.4e} to={CAP_STOP:.4e}",
        f"let vctl_farad = moved / {CAP_STEP}",
        "print vctl_farad",
        ".endc",
        "",
    ]
    text = spice_run("osc_cap", "\n".join(body), corner)
    capacitance = printed(text, ["vctl_farad"], "osc_cap")["vctl_farad"]
    if not 0 < capacitance < 5e-12:
        raise BenchError(f"run osc_cap reads {capacitance * 1e15:.1f} fF on VCTL")

    columns = wave(corner, "osc_cap", ["still", "stepped"])
    still = measure.crossings(columns["time"], columns["still"], 0.0)
    stepped = measure.crossings(columns["time"], columns["stepped"], 0.0)
    rate = measure.frequency(columns["time"], columns["still"], 0.0, POINT_CYCLES)
    times, lead = measure.edge_spacing(stepped, still, 1.0 / rate)
    kept = times > LAG_FROM
    fit = measure.fit_lag_lead(times[kept], lead[kept], CAP_AT + CAP_RAMP / 2, *LAG_POLE)
    lag = {"zero_s": fit["zero"], "pole_s": fit["pole"], "branch_pole_s": 0.0,
           "step_hz": fit["slope"] * rate, "rms_s": fit["rms"], "rate_hz": rate}
    if lag["zero_s"] < 0:
        raise BenchError(f"run osc_cap fits a varactor zero of {lag['zero_s'] * 1e9:.3f} ns")
    return capacitance, lag


# ==============================================================================
# Feedback path
# ==============================================================================

# Stage nodes from the tank to the PFD input, each a differential pair read at
# both crossings or a logic node read on its rising edge. Every stage is
# faster than the spacing of its input edges, so no delay is read a whole
# input edge short, and an output edge whose input falls before the cut is
# left out.
LATENCY_STAGES = [
    ("tank", "v(ckp,ckn)", None),
    ("clock buffer", "v(xdiv.clockm,xdiv.clocks)", None),
    ("first divider", "v(ph_i,ph_ib)", None),
    ("second divider", "v(d2p,d2n)", None),
    ("D2 converter", "v(d2)", "rising"),
    ("prescaler", "v(div45)", "rising"),
    ("last TSPC", "v(fb)", "rising"),
]


def latency_deck(corner, tank, vctl):
    """Divider, converters, feedback divider, PFD and pump with the top level's
    loads, clocked by a differential sine at the tank's swing through the tank's
    wire. RATE, from source Vrate, sets the prescaler's modulus and the pump's
    mode together; the deck has no control section, for a session.
    """
    vdd = corner["vdd"]
    swing, common = tank["swing"], tank["common"]
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        "Vpd pd 0 0",
        BIAS,
        "* oscillator bias output into its own input diode",
        "Xpark_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 "
        "ad=1.45 as=1.45 pd=10.58 ps=10.58",
        f"Vckp source_p 0 dc {common:.4f} sin({common:.4f} {swing:.4f} {F_TARGET:.4e})",
        f"Vckn source_n 0 dc {common:.4f} sin({common:.4f} {-swing:.4f} {F_TARGET:.4e})",
        f"Rckp source_p ckp {divider.SOURCE_OHM}",
        f"Rckn source_n ckn {divider.SOURCE_OHM}",
        "Cw_outp ckp 0 12f",
        "Cw_outn ckn 0 12f",
        *divider.phase_generator("ckp", "ckn"),
        *divider.spine_inputs(),
        *divider.feedback_stages(),
        *code_drives(vdd, "trim", LATENCY_TRIM),
        drive("cp_en", vdd),
        "* REF quiet; the PFD and pump stay as FB's and the bias's loads",
        "Vref ref_drive 0 0",
        f"Rref ref_drive ref {REF_SOURCE_OHM}",
        "Xpfd vdd 0 ref fb up upb dn dnb pfd",
        "Xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 cp_en iref_cp vctl rate cp",
        f"Vvctl vctl 0 {vctl:.5f}",
        "* wire loads as in the top level",
        "Cw_ref ref 0 8f",
        "Cw_up up 0 4f",
        "Cw_upb upb 0 4f",
        "Cw_dn dn 0 4f",
        "Cw_dnb dnb 0 4f",
        ".ic v(ph_i)=1.29 v(ph_ib)=1.27 v(d2p)=1.2 v(d2n)=0.4 v(xpfd.up_q)=0 v(xpfd.dn_q)=0",
        "",
    ]
    return "\n".join(body)


LATENCY_NAMES = [f"stage{index}" for index in range(len(LATENCY_STAGES))]


def latency_transient(session, corner, ratio):
    """One ratio's transient, paused until its first FB edge is known and then run
    to the end of the window that reads it. Returns the CPU seconds."""
    vdd = corner["vdd"]
    name, period = LATENCY_RUNS[ratio], ratio / F_TARGET
    write = f"wrdata {name}.txt " + " ".join(node for _, node, _ in LATENCY_STAGES)
    most = LATENCY_FIRST_AFTER + (LATENCY_EDGES + 1) * period + LATENCY_GUARD
    pause = LATENCY_FIRST_AFTER + period
    lines = [f"alter vrate dc={vdd if RATE_HIGH[ratio] else 0.0:.4f}", "delete all",
             f"stop when time > {pause:.6e}", f"tran 1p {most:.6e} 0 {TMAX:.4e}", write]
    cpu = 0.0
    while True:
        cpu += session.call(lines, name)
        columns = wave(corner, name, LATENCY_NAMES)
        reached = float(columns["time"][-1])
        feedback = measure.crossings(columns["time"], columns[LATENCY_NAMES[-1]], vdd / 2)
        first = feedback[feedback > LATENCY_FIRST_AFTER]
        end = first[0] + LATENCY_GUARD + LATENCY_EDGES * period if first.size else reached + period
        end = min(end, most)
        if reached >= end or reached >= most - TMAX:
            return cpu
        lines = ["delete all", f"stop when time > {end:.6e}", "resume", write]


def feedback_latency(corner, tank, vctl, ratio=RATIO):
    """Tank edge to the FB edge at the PFD input, stage by stage, at one ratio."""
    return feedback_latencies(corner, tank, vctl, (ratio,))[ratio]


def feedback_latencies(corner, tank, vctl, ratios):
    """feedback_latency at each ratio, from one session, RATE low first.

    The pump stays in the deck as the bias block's load although nothing reads
    it: without it the latency at tt and -40 C read 4.6 ps more, mostly in the
    second divider, whose two crossings differ by about 10 ps.

    Every FB period from the first FB edge past LATENCY_FIRST_AFTER to the end
    of the run must hold exactly the ratio's tank periods, so a divider that
    counts wrong fails the run instead of giving a latency.
    """
    for ratio in ratios:
        if ratio not in RATE_HIGH:
            raise BenchError(f"run latency: no RATE level for a ratio of {ratio}")
    session = spice.Session("latency", latency_deck(corner, tank, vctl), corner)
    results = {}
    try:
        for ratio in sorted(ratios):
            corner["cpu"][LATENCY_RUNS[ratio]] = latency_transient(session, corner, ratio)
            results[ratio] = latency_edges(corner, ratio, tank)
    finally:
        session.close()
    return results


def latency_edges(corner, ratio, tank):
    """Stage delays of one ratio's run, read over the FB edges of the rule.

    Every FB period between the edges read must hold exactly the ratio's tank
    periods, so a divider that counts wrong fails the run instead of giving a
    latency. The period from the first FB edge past LATENCY_FIRST_AFTER is
    left out, because the chain's delay still settles in it: at ss it held 31
    tank periods, its FB edge 7 ps before a tank crossing.
    """
    vdd = corner["vdd"]
    run, period = LATENCY_RUNS[ratio], ratio / F_TARGET
    names = LATENCY_NAMES
    columns = wave(corner, run, names)
    time = columns["time"]

    edges = []
    for name, (_, _, rising) in zip(names, LATENCY_STAGES):
        if rising:
            edges.append(measure.crossings(time, columns[name], vdd / 2))
        else:
            edges.append(np.sort(np.concatenate([measure.crossings(time, columns[name], 0.0, way)
                                                 for way in (True, False)])))

    # the first FB edge and the stages' start-up are left out
    first = edges[-1][edges[-1] > LATENCY_FIRST_AFTER]
    if first.size < 1:
        raise BenchError(f"run {run}: no FB edge after {LATENCY_FIRST_AFTER * 1e9:.0f} ns")
    start = first[0] + LATENCY_GUARD
    stop = start + LATENCY_EDGES * period
    lists = [found[(found > start) & (found <= stop)] for found in edges]
    feedback = lists[-1]
    if feedback.size < LATENCY_EDGES:
        raise BenchError(f"run {run}: {feedback.size} FB edges after its first at "
                         f"{first[0] * 1e9:.2f} ns, {LATENCY_EDGES} needed")

    tank_edges = measure.crossings(time, columns[names[0]], 0.0, True)
    errors, counts = measure.count_errors(feedback, tank_edges, ratio)
    if errors:
        raise BenchError(f"run {run}: {errors} of {counts.size} FB periods do not hold "
                         f"{ratio} tank periods (counts "
                         + ", ".join(str(count) for count in counts) + ")")
    total, each = measure.chain_delay(lists)
    return {"latency_s": total,
            "stages": [(name, delay) for (name, _, _), delay in zip(LATENCY_STAGES[1:], each)],
            "edges": int(feedback.size), "tank": tank, "counted": int(counts.size)}


def startup_time(corner):
    """PD release to the tank's centre tap within 5% of its final level.

    The bias takes microseconds to start, far longer than the tank needs to
    grow once its tail is up, so the run resolves the bias and not the
    oscillation: the symmetric tank stays balanced and TMAX is 10 ns.
    """
    vdd = corner["vdd"]
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        drive_step("pd", vdd, 0.0, STARTUP_RELEASE),
        BIAS,
        "Vpark ib_div 0 0.7",
        "Xlpf vdd 0 vctl preset_en preset_sel lpf",
        drive("preset_en", vdd),
        drive("preset_sel", 0.0),
        *code_drives(vdd, "band", CAP_BAND),
        "Xvco vdd 0 ct outp outn vctl band3 band2 band1 band0 ib_vco vco",
        "Xcoil outp outn ct 0 coil",
        ".control",
        "set wr_singlescale",
        f"tran 1n {STARTUP_RUN:.4e} 0 10n",
        "wrdata startup.txt v(ct)",
        ".endc",
        "",
    ]
    spice_run("startup", "\n".join(body), corner)
    columns = wave(corner, "startup", ["ct"])
    end = float(columns["time"][-1])
    final = measure.mean_over(columns["time"], columns["ct"], end - 1e-6, end)
    rising = measure.crossings(columns["time"], columns["ct"], STARTUP_SHARE * final)
    if rising.size == 0 or final < 0.2:
        raise BenchError(f"run startup: the tank's centre tap ends at {final:.3f} V")
    return float(rising[0]) - STARTUP_RELEASE


# ==============================================================================
# Divider, filter and pump
# ==============================================================================

def divider_free_rate(corner):
    """Input-referred rate of the divider once its clock has died away, or None.

    The clock decays as a stopping tank would, so the first stage starts from
    a running state; a stage that then holds a state does not free-run.
    """
    vdd = corner["vdd"]
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        "Vpd pd 0 0",
        BIAS,
        "* dying clock through 50 ohm, 0.4 V a side about the tank's common mode",
        f"Vclockp clockp 0 SIN(0.6 0.4 {F_TARGET:.4e} 0 {FREE_DECAY:.4e})",
        f"Vclockn clockn 0 SIN(0.6 -0.4 {F_TARGET:.4e} 0 {FREE_DECAY:.4e})",
        "Rclockp clockp outp 50",
        "Rclockn clockn outn 50",
        "Cw_outp outp 0 12f",
        "Cw_outn outn 0 12f",
        *DIVIDER,
        *CONVERTERS,
        ".ic v(ph_i)=1.29 v(ph_ib)=1.27",
        ".control",
        "set wr_singlescale",
        f"tran 1p {FREE_RUN:.4e} 0 {TMAX:.4e}",
        "wrdata divider_free.txt v(ph_i,ph_ib)",
        ".endc",
        "",
    ]
    spice_run("divider_free", "\n".join(body), corner)
    columns = wave(corner, "divider_free", ["i"])
    free = measure.free_rate(columns["time"], columns["i"], 0.0, FREE_WINDOW, FREE_SWING,
                             FREE_CYCLES)
    # the first stage divides by two, so its output runs at half the input rate
    return None if free is None else 2 * free


def filter_values(corner):
    """Presets, ladder and R from DC, C1 and C2 on VCTL from two AC points.

    R is taken at DC because the resistor's own capacitance makes it read
    about a quarter high at 1 GHz; at 100 MHz C1 is a short next to R.
    """
    vdd = corner["vdd"]
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        "Vpd pd 0 0",
        BIAS,
        f"Vhigh high 0 {vdd:.4f}",
        "* idle pump, enable low, as the loop leaves it during calibration",
        "Vrate rate 0 0",
        "Xcp vdd 0 0 high 0 high high 0 0 0 0 iref_cp vctl rate cp",
        "Xlpf vdd 0 vctl preset_en preset_sel lpf",
        drive("preset_en", vdd),
        drive("preset_sel", 0.0),
        "Cw_vctl vctl 0 15f",
        f"Vset vctl_set 0 {0.5 * vdd:.4f}",
        "Rset vctl_set vctl 1g",
        "Itest 0 vctl dc 0 ac 1",
        ".control",
        "op",
        "let v_low = v(vctl)",
        "print v_low",
        f"alter vpreset_sel dc={vdd:.4f}",
        "op",
        "let v_high = v(vctl)",
        "print v_high",
        "let plate = v(xlpf.czero)",
        'set plate = "$&plate"',
        "alter itest dc=1e-6",
        "op",
        "let ladder_ohm = (v(xlpf.czero) - $plate) / 1e-6",
        "let r_ohm = (v(vctl) - v(xlpf.czero)) / 1e-6",
        "print ladder_ohm r_ohm",
        "alter itest dc=0",
        "alter vpreset_en dc=0",
        "ac lin 1 1e3 1e3",
        "let c_total = imag(1 / v(vctl)) / (2 * pi * 1e3)",
        'set c_total = "$&c_total"',
        "ac lin 1 1e8 1e8",
        "let c2_farad = imag(1 / v(vctl)) / (2 * pi * 1e8)",
        "let c1_farad = $c_total - c2_farad",
        "print c1_farad c2_farad",
        ".endc",
        "",
    ]
    text = spice_run("filter", "\n".join(body), corner)
    values = printed(text, ["v_low", "v_high", "ladder_ohm", "r_ohm", "c1_farad", "c2_farad"],
                     "filter")
    for name in ("ladder_ohm", "r_ohm", "c1_farad", "c2_farad"):
        if values[name] <= 0:
            raise BenchError(f"run filter reads {name} = {values[name]:g}")
    return values


def pump_entry(corner, modes):
    """Currents, compliance and reset of the pump in each mode, from benches/pump.py
    in a folder of its own; both modes share its runs.

    The calibration's codes come from counts with the pump off, so it first
    runs on an ideal detector (gain 1, zero charge at no offset) and again once
    the detector is measured at the calibrated TRIM and lock VCTL.
    """
    folder = os.path.join(corner["dir"], "pump")
    os.makedirs(folder, exist_ok=True)
    entries = pump.characterise_modes(corner, folder, tuple(modes))
    for rate, mode in modes.items():
        entry = entries[rate]
        corner["cpu"]["pump"] = entry["cpu_s"]
        mode["pump"] = {key: entry[key] for key in ("up_amp", "down_amp", "reset_s",
                                                    "compliance_v")}
        mode["pump"]["detector_gain"] = 1.0
        mode["pump"]["zero_offset"] = {"vctl": list(entry["compliance_v"]),
                                       "offset_s": [0.0, 0.0]}


def filter_load(blocks, vctl):
    """The lpf with its ladder off, the wire load and the varactors of run osc_cap,
    held at VCTL by its DC level only."""
    return [
        "Xlpf vdd 0 filter 0 0 lpf",
        "Cw_vctl filter 0 15f",
        f"Cvaractor filter 0 {blocks['vctl_farad']:.4e}",
        "* DC level only: 10 Mohm moves the filter by under 0.1 fC a cycle",
        f"Vset filter_set 0 {vctl:.5f}",
        "Rset filter_set filter 10meg",
        f".ic v(filter)={vctl:.5f} v(xlpf.czero)={vctl:.5f}",
    ]


def detector_gain(corner, blocks, modes, trim, vctl):
    """Gain and zero-charge offset into the filter as built, started at the lock VCTL,
    and the PFD input to pump switch delay from the same run, in each mode.

    VCTL on C2 moves during a pulse and the pump's switch nodes follow it, so
    a held VCTL overstates the charge (0.89 of the pump current here against
    1.17 held at tt). Both modes take the 125 MHz mode's TRIM and VCTL, as the
    counts, and so the codes, are the same in both.
    """
    folder = os.path.join(corner["dir"], "pump")
    amps = {rate: {"up": mode["pump"]["up_amp"], "down": mode["pump"]["down_amp"]}
            for rate, mode in modes.items()}
    found, corner["cpu"][pump.session_name("pump_gain", tuple(modes))] = pump.detector_modes(
        corner, folder, trim, vctl, amps, filter_load(blocks, vctl), True, tuple(modes))
    for rate, mode in modes.items():
        mode["pump"]["detector_gain"], mode["detector_zero_s"] = found[rate]
        mode["feedback"].update(pump.switch_delays(folder, corner["vdd"],
                                                   len(pump.DETECTOR_DELAYS), rate=rate))


def zero_offsets(corner, blocks, modes, trim, vctl):
    """Zero-charge offset against VCTL in each mode: the lock VCTL's from run
    pump_gain, and the ends of the lock span (the spur bench's) from runs
    pump_zero_0 and 1.

    The model moves each cycle's charge by the offset at its VCTL, since the
    loop rests where the charge into the filter is zero and not at no offset.
    """
    folder = os.path.join(corner["dir"], "pump")
    points = {rate: [(vctl, mode["detector_zero_s"])] for rate, mode in modes.items()}
    for index, end in enumerate(spur.SPAN_ENDS):
        level = round(blocks["filter"]["v_low"] + end, 5)
        found, runs = pump.zero_offset_modes(corner, folder, f"pump_zero_{index}", trim, level,
                                             filter_load(blocks, level), tuple(modes))
        corner["cpu"].update(runs)
        for rate in modes:
            points[rate].append((level, found[rate]))
    for rate, mode in modes.items():
        ordered = sorted(points[rate])
        levels = [level for level, _ in ordered]
        if any(upper - lower < 1e-3 for lower, upper in zip(levels, levels[1:])):
            raise BenchError("the lock VCTL " + f"{vctl:.4f} V lies on an end of the lock span, "
                             + ", ".join(f"{level:.4f}" for level in levels))
        mode["pump"]["zero_offset"] = {"vctl": levels,
                                       "offset_s": [offset for _, offset in ordered]}


# ==============================================================================
# Characterisation and model
# ==============================================================================

def parameters_file(corner, blocks, tables, path, offset=None, rate=0):
    """Writes the model's parameter file; offset shifts the calibrated band.

    With rate 1 the file is the 100 MHz mode's: its own reference, ratio,
    pump, feedback delays and noise, and every other section as measured for
    the 125 MHz mode.
    """
    mode = blocks["ref100"] if rate else blocks
    reference_hz, ratio = (REF100_HZ, REF100_RATIO) if rate else (REFERENCE_HZ, RATIO)
    oscillator = []
    for band in range(16):
        # a band left out of the table goes in with empty lists
        table = tables.get(band, {"vctl": [], "frequency_hz": []})
        rates = list(table["frequency_hz"])
        if offset is not None and band == offset["band"]:
            rates = [rate + offset["hz"] for rate in rates]
        oscillator.append({"band": band, "vctl": list(table["vctl"]),
                           "frequency_hz": rates, "vctl_farad": blocks["vctl_farad"]})
    document = {
        "corner": corner["name"], "vdd": corner["vdd"], "temp": corner["temp"],
        "reference_hz": reference_hz, "ratio": ratio,
        "filter": {name: blocks["filter"][name] for name in ("r_ohm", "c1_farad", "c2_farad")},
        "presets": {"v_low": blocks["filter"]["v_low"], "v_high": blocks["filter"]["v_high"],
                    "ladder_ohm": blocks["filter"]["ladder_ohm"]},
        "oscillator": oscillator,
        "pump": mode["pump"],
        "feedback": {name: mode["feedback"][name] for name in ("latency_s", "pump_delay_s")},
        "varactor": {name: blocks["varactor"][name]
                     for name in ("zero_s", "pole_s", "branch_pole_s")},
        "divider": blocks["divider"],
        "startup_s": blocks["startup_s"],
        "noise": mode["noise"],
    }
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1)
    return path


def run_model(corner, params, task, *arguments, name=None):
    """Runs pllmodel on a parameter file and returns what it printed; name, by
    default model_TASK, names its log and CPU figure."""
    name = name or f"model_{task}"
    if not os.access(MODEL, os.X_OK):
        raise BenchError(f"{MODEL} is missing; make build first")
    command = [MODEL, params, task, *[str(item) for item in arguments]]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=corner["dir"], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # a calibration run again on a larger table adds to its CPU
    corner["cpu"][name] = (corner["cpu"].get(name, 0.0) + (after.ru_utime - before.ru_utime)
                           + (after.ru_stime - before.ru_stime))
    with open(os.path.join(corner["dir"], f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if found:
            values[found.group(1)] = found.group(2)
    if result.returncode == 3 and re.fullmatch(r"\d+", values.get("missing_band", "")):
        raise MissingBand(int(values["missing_band"]))
    if result.returncode != 0:
        raise BenchError(f"pllmodel {task} failed (exit {result.returncode}): "
                         f"{result.stderr.strip().splitlines()[-1:] or ''}")
    return values


def model_numbers(values, names, task):
    result = {}
    for name in names:
        if name not in values:
            raise BenchError(f"pllmodel {task} printed no {name}")
        try:
            result[name] = float(values[name])
        except ValueError:
            raise BenchError(f"pllmodel {task} printed {name} = {values[name]}") from None
        if not np.isfinite(result[name]):
            raise BenchError(f"pllmodel {task} printed {name} = {values[name]}")
    return result


def lock_vctl(table, span):
    """VCTL of 4.000 GHz on a band's table, searched on its falling curve across the span."""
    inside = [(vctl, rate) for vctl, rate in zip(table["vctl"], table["frequency_hz"])
              if span[0] <= vctl <= span[1]]
    grid, rates = [vctl for vctl, _ in inside], [rate for _, rate in inside]
    if not rates[-1] <= F_TARGET <= rates[0]:
        raise BenchError(f"the calibrated band spans {rates[-1] / 1e9:.4f} to "
                         f"{rates[0] / 1e9:.4f} GHz between the presets, not 4.000 GHz")
    return float(np.interp(F_TARGET, rates[::-1], grid[::-1]))


def search_points(corner, band, presets):
    """A band at V_L less a millivolt and at mid-supply, between which the model reads V_L."""
    return oscillator_points(corner, f"osc_search_{band}",
                             [(band, presets[0]), (band, presets[1])])


def band_search(corner, presets, threshold):
    """The lowest band whose V_L rate reaches the threshold, by bisection.

    The probes follow the logic's successive approximation, so the bands
    measured are those that the model's own search probes unless a rate lies
    within a count of its threshold. Returns the band, its measured points and
    the bands probed in order.
    """
    points, tops, probed = [], {}, []

    def passes(band):
        found = search_points(corner, band, presets)
        points.extend(found)
        tops[band] = found[0]["frequency"]
        probed.append(band)
        return tops[band] >= threshold

    base, size = 0, 16
    while size > 1:
        band = base + size // 2 - 1
        if passes(band):
            size //= 2
        else:
            base, size = band + 1, size - size // 2

    # with every probe failing, the search ends on band 15 unprobed
    if base not in tops:
        passes(base)
    ordered = sorted(tops)
    for lower, upper in zip(ordered, ordered[1:]):
        if tops[upper] <= tops[lower]:
            raise BenchError(f"band {upper} runs at {tops[upper] / 1e9:.4f} GHz at V_L, not above "
                             f"band {lower} at {tops[lower] / 1e9:.4f} GHz, so a bisection "
                             "cannot find the first band that reaches the search threshold")
    if tops[base] < threshold:
        raise BenchError(f"no band reaches {threshold / 1e9:.3f} GHz at V_L")
    return base, points, probed


def rate_range(table, low, high, offset=0.0):
    """Lowest and highest rate of a band's table between two VCTL levels."""
    grid = np.asarray(table["vctl"])
    rates = np.asarray(table["frequency_hz"]) + offset
    inner = rates[(grid > low) & (grid < high)]
    values = np.concatenate([np.interp([low, high], grid, rates), inner])
    return float(values.min()), float(values.max())


def within_divider(divider, low_hz, high_hz, run):
    """A model run's oscillator rates inside the table's divider window.

    A table of few bands gives a narrow window, and outside it the model
    would count the divider's free rate where the divider may still divide.
    """
    if low_hz < divider["floor_hz"] or high_hz > divider["ceiling_hz"]:
        raise BenchError(f"{run} runs the oscillator from {low_hz / 1e9:.4f} to "
                         f"{high_hz / 1e9:.4f} GHz, outside the divider window of "
                         f"{divider['floor_hz'] / 1e9:.4f} to {divider['ceiling_hz'] / 1e9:.4f} GHz")


def calibrate(corner, blocks, tables):
    params = parameters_file(corner, blocks, tables,
                             os.path.join(corner["dir"], "params_calibrate.json"))
    return model_numbers(run_model(corner, params, "calibrate"),
                         ["band", "trim", "vctl_min_v", "vctl_max_v"], "calibrate")


def characterise(corner, bench):
    """Every block at the corner, the model's calibration and its parameter file.

    Only the model bench gives jitter, so only it measures the noise section.
    Only its margins read every band, so the loop bench measures the bands
    that the calibration reads. The model bench also measures the 100 MHz
    mode's own terms (pump, detector, zero offsets, feedback latency, pump
    delay and pump noise with RATE high) in the 125 MHz mode's sessions, into
    blocks["ref100"].
    """
    vdd = corner["vdd"]
    blocks = {"noise": None}
    every_band = bench == "model"
    modes = {0: blocks}
    if bench == "model":
        blocks["ref100"] = {"noise": None}
        modes[1] = blocks["ref100"]

    # the ladder's own presets, a millivolt outside, and mid-supply
    blocks["filter"] = filter_values(corner)
    presets = (round(blocks["filter"]["v_low"] - PRESET_GUARD, 5), round(0.5 * vdd, 5),
               round(blocks["filter"]["v_high"] + PRESET_GUARD, 5))
    span = (presets[0], presets[2])
    threshold = F_TARGET + SEARCH_MARGIN - COUNT_HZ
    if every_band:
        every = [(band, vctl) for band in range(16) for vctl in presets]
        points = oscillator_points(corner, "osc_table", every)
        probed = None
    else:
        first, points, probed = band_search(corner, presets, threshold)
    blocks["vctl_farad"], blocks["varactor"] = varactor_capacitance(corner)
    pump_entry(corner, modes)
    free = divider_free_rate(corner)
    blocks["startup_s"] = startup_time(corner)

    def divider(points):
        ordered = sorted(points, key=lambda point: point["frequency"])
        floor, ceiling = measure.contiguous_window(
            [point["frequency"] for point in ordered],
            [point["divides"] for point in ordered], F_TARGET)
        return {"floor_hz": floor, "ceiling_hz": ceiling,
                "free_hz": HELD_HZ if free is None else free}

    # Wide tables go to the band whose V_L rate first clears the search's
    # threshold less a count, and to the band above it unless the first one
    # clears the threshold by a count, because the model's calibration runs
    # through the close from V_H and must stay on its table. A close with REF
    # far ahead takes VCTL to the pump's compliance edge, so the wide table
    # reaches 50 mV past it at both ends.
    tops = {point["band"]: point["frequency"] for point in points
            if point["vctl"] == presets[0]}
    if every_band:
        reaching = [band for band in range(16) if tops[band] >= threshold]
        if not reaching:
            raise BenchError(f"no band reaches {threshold / 1e9:.3f} GHz at V_L")
        first = reaching[0]
    clear = tops[first] >= threshold + 2 * COUNT_HZ
    candidates = [first] if clear or first == 15 else [first, first + 1]
    low, high = blocks["pump"]["compliance_v"]
    grid = ([round(low - COMPLIANCE_GUARD, 5)] + [round(ratio * vdd, 5) for ratio in CALIBRATED_BAND]
            + [round(high + COMPLIANCE_GUARD, 5)])
    wide = [(band, vctl) for band in candidates for vctl in grid]
    if not every_band:
        # the candidates' presets that the search left out, V_H among them
        measured = {(point["band"], point["vctl"]) for point in points}
        wide += [(band, vctl) for band in candidates for vctl in presets
                 if (band, vctl) not in measured]
    points += oscillator_points(corner, "osc_band", wide)
    tables = oscillator_table(points, span)
    blocks["divider"] = divider(points)

    # the feedback path clocked at the first candidate's mid-supply swing
    tank = [point for point in points if (point["band"], point["vctl"]) == (first, presets[1])]
    if not tank:
        raise BenchError(f"band {first} has no point at mid-supply for the feedback path's clock")
    ratios = {0: RATIO, 1: REF100_RATIO}
    latencies = feedback_latencies(corner, tank[0], presets[1], [ratios[rate] for rate in modes])
    for rate, mode in modes.items():
        mode["feedback"] = latencies[ratios[rate]]

    # the first calibration has no pump delay, as it has an ideal detector
    blocks["feedback"]["pump_delay_s"] = 0.0

    # A band that the model's search reaches beyond the bisection's probes is
    # measured, and the calibration runs again on the larger table.
    while True:
        try:
            codes = calibrate(corner, blocks, tables)
            break
        except MissingBand as missing:
            if every_band or missing.band in tables:
                raise
            points += search_points(corner, missing.band, presets)
            probed.append(missing.band)
            tables = oscillator_table(points, span)
            blocks["divider"] = divider(points)
    band, trim = int(codes["band"]), int(codes["trim"])
    if band not in candidates:
        raise BenchError(f"the model's calibration chose band {band}, outside the wide tables "
                         f"of bands {candidates}")
    vctl = lock_vctl(tables[band], span)
    detector_gain(corner, blocks, modes, trim, vctl)
    zero_offsets(corner, blocks, modes, trim, vctl)
    codes = calibrate(corner, blocks, tables)
    if (int(codes["band"]), int(codes["trim"])) != (band, trim):
        raise BenchError(f"on the measured detector the calibration chose band "
                         f"{codes['band']:.0f} and TRIM {codes['trim']:.0f}, on the ideal one "
                         f"band {band} and TRIM {trim}")
    if not every_band:
        for reached in probed:
            rate = float(np.interp(blocks["filter"]["v_low"], tables[reached]["vctl"],
                                   tables[reached]["frequency_hz"]))
            within_divider(blocks["divider"], rate, rate,
                           f"pllmodel calibrate's search in band {reached}")
        within_divider(blocks["divider"],
                       *rate_range(tables[band], codes["vctl_min_v"], codes["vctl_max_v"]),
                       f"pllmodel calibrate in band {band}")
    if bench == "model":
        sections = noise.characterise(corner, {"band": band, "trim": trim, "vctl": vctl},
                                      tuple(modes))
        for rate, mode in modes.items():
            mode["noise"] = sections[rate]
    found = {"blocks": blocks, "tables": tables, "band": band, "trim": trim, "vctl": vctl,
             "candidates": candidates, "probed": probed, "calibrated": codes,
             "params": parameters_file(corner, blocks, tables,
                                       os.path.join(corner["dir"], "params.json"))}
    if bench == "model":
        found["params_ref100"] = parameters_file(
            corner, blocks, tables, os.path.join(corner["dir"], "params_ref100.json"), rate=1)
    return found


def print_blocks(corner, found):
    blocks, band = found["blocks"], found["band"]
    table = found["tables"][band]
    points = (f"oscillator with its divider, filter on VCTL ({netlist.label()}), trap, TMAX "
              f"{TMAX * 1e12:.1f} ps, {POINT_RUN * 1e9:.1f} ns a point from a kicked tank, "
              f"frequency over the last {POINT_CYCLES} cycles")
    wide = (f"bands {found['candidates']} from {COMPLIANCE_GUARD * 1e3:.0f} mV below to as far "
            "above the pump's compliance")
    if found["probed"] is None:
        runs = f"runs osc_table, osc_band: {points}, every band at the presets and mid-supply, {wide}"
    else:
        searched = ", ".join(f"osc_search_{probe}" for probe in found["probed"])
        runs = (f"runs {searched}, osc_band: {points}; the loop bench's table holds only the "
                "bands it needs: the band search's probes in order, each at V_L less 1 mV and "
                f"mid-supply, and {wide} and at the presets; the model's calibration and step "
                "stay inside the divider window")
    feedback, lag = blocks["feedback"], blocks["varactor"]
    print(f"{runs}; run osc_cap: VCTL step of "
          f"{CAP_STEP * 1e3:.0f} mV in band {CAP_BAND} on one of two oscillator copies, the "
          "charge drawn over the step and the stepped copy's phase lead over the still one "
          f"from {LAG_FROM * 1e9:.0f} ns, fitted to a lag-lead; run latency: divider, "
          "converters, prescaler with RATE low and last TSPC stage, PFD and pump with their "
          "loads, REF quiet, clocked at 4.000 GHz by "
          f"a differential sine of {feedback['tank']['swing']:.4f} V a side on "
          f"{feedback['tank']['common']:.4f} V (band {found['candidates'][0]} at mid-supply in "
          f"the oscillator table) through {divider.SOURCE_OHM} ohm a side, VCTL held at "
          f"mid-supply, TRIM {LATENCY_TRIM}, trap, TMAX "
          f"{TMAX * 1e12:.1f} ps, stage delays from the latest input edge before each output "
          f"edge, medians over {feedback['edges']} FB edges after the first past "
          f"{LATENCY_FIRST_AFTER * 1e9:.0f} ns, the run paused to find that edge and ended "
          f"{LATENCY_GUARD * 1e9:.0f} ns after the window's last, {feedback['counted']} FB "
          f"period between the edges read counted as {RATIO} tank periods; run filter: DC "
          "presets, ladder and R, "
          "AC at 1 kHz and 100 MHz; runs pump and pump_gain: benches/pump.py (currents by "
          "TRIM, compliance, reset pulse; net charge of one cycle against offset at the "
          "calibrated TRIM into the filter with the varactors of run osc_cap on VCTL, from the "
          "lock VCTL, and the gain and offset where that charge is zero; REF to the sink switch "
          "gate and FB to the source switch gate by the same stage rule, medians over its "
          f"{len(pump.DETECTOR_DELAYS)} offsets); runs pump_zero_0 "
          "and pump_zero_1: the same at the ends of the lock span, V_L plus "
          + " and ".join(f"{end:.2f} V" for end in spur.SPAN_ENDS)
          + ", from three offsets; run divider_free: a 4 GHz clock "
          "dying away with 1 ns; run startup: PD release; divider window: the table's "
          "contiguous points around 4 GHz at which D2 divided by 4, a bound inside the "
          "divider's own window")
    print(f"band = {band}")
    print(f"trim = {found['trim']}")
    print(f"calibrate_vctl_min_v = {found['calibrated']['vctl_min_v']:.4f}")
    print(f"calibrate_vctl_max_v = {found['calibrated']['vctl_max_v']:.4f}")
    print(f"table_vctl_min_v = {table['vctl'][0]:.4f}")
    print(f"table_vctl_max_v = {table['vctl'][-1]:.4f}")
    print(f"vctl_cap_ff = {blocks['vctl_farad'] * 1e15:.1f}")
    print(f"filter_r_kohm = {blocks['filter']['r_ohm'] / 1e3:.2f}")
    print(f"filter_c1_pf = {blocks['filter']['c1_farad'] * 1e12:.3f}")
    print(f"filter_c2_pf = {blocks['filter']['c2_farad'] * 1e12:.3f}")
    print(f"preset_low_v = {blocks['filter']['v_low']:.4f}")
    print(f"preset_high_v = {blocks['filter']['v_high']:.4f}")
    print(f"ladder_kohm = {blocks['filter']['ladder_ohm'] / 1e3:.2f}")
    print_mode_terms("", blocks["pump"], feedback, blocks["detector_zero_s"], found["trim"])
    print(f"varactor_zero_ns = {lag['zero_s'] * 1e9:.3f}")
    print(f"varactor_pole_ns = {lag['pole_s'] * 1e9:.3f}")
    print(f"varactor_step_mhz = {lag['step_hz'] / 1e6:.3f}")
    print(f"varactor_fit_rms_ps = {lag['rms_s'] * 1e12:.3f}")
    print(f"divider_window_low_ghz = {blocks['divider']['floor_hz'] / 1e9:.4f}")
    print(f"divider_window_high_ghz = {blocks['divider']['ceiling_hz'] / 1e9:.4f}")
    if blocks["divider"]["free_hz"] == HELD_HZ:
        print("divider_free: the first stage holds a state once its clock has died away")
    print(f"divider_free_ghz = {blocks['divider']['free_hz'] / 1e9:.4f}")
    print(f"startup_ns = {blocks['startup_s'] * 1e9:.2f}")
    if "ref100" in blocks:
        print_ref100_blocks(blocks["ref100"], found["trim"])
    print_cpu(corner)


def print_ref100_blocks(mode, trim):
    print("100 MHz mode, RATE high, the same TRIM and VCTL points: runs pump, pump_pfd, "
          "pump_gain, pump_zero_0, pump_zero_1 and noise_pump each hold both modes in one "
          "session, with the RATE source altered between them; run latency_ref100 shares the "
          "latency run's session, with RATE high and FB at 100 MHz, by the same edge rule")
    print_mode_terms("ref100_", mode["pump"], mode["feedback"], mode["detector_zero_s"], trim)


def print_mode_terms(prefix, entry, feedback, zero_s, trim):
    """The pump's and the feedback path's terms of one reference mode."""
    zeros = entry["zero_offset"]
    print(f"{prefix}pump_up_ua = {entry['up_amp'][trim] * 1e6:.2f}")
    print(f"{prefix}pump_down_ua = {entry['down_amp'][trim] * 1e6:.2f}")
    print(f"{prefix}pump_compliance_low_v = {entry['compliance_v'][0]:.3f}")
    print(f"{prefix}pump_compliance_high_v = {entry['compliance_v'][1]:.3f}")
    print(f"{prefix}pfd_reset_ps = {entry['reset_s'] * 1e12:.1f}")
    print(f"{prefix}detector_gain = {entry['detector_gain']:.4f}")
    print(f"{prefix}detector_zero_ps = {zero_s * 1e12:.2f}")
    for index, (level, offset) in enumerate(zip(zeros["vctl"], zeros["offset_s"])):
        print(f"{prefix}zero_offset_{index}_ps = {offset * 1e12:.2f}   (VCTL {level:.4f} V)")
    print(f"{prefix}latency_ps = {feedback['latency_s'] * 1e12:.1f}")
    for name, delay in feedback["stages"]:
        print(f"  {name}: {delay * 1e12:.1f} ps")
    print(f"{prefix}pump_delay_ps = {feedback['pump_delay_s'] * 1e12:.1f}")
    print(f"{prefix}pump_delay_up_ps = {feedback['up_s'] * 1e12:.1f}   (REF to UP "
          f"{feedback['pfd_up_s'] * 1e12:.1f} ps)")
    print(f"{prefix}pump_delay_down_ps = {feedback['down_s'] * 1e12:.1f}   (FB to DN "
          f"{feedback['pfd_down_s'] * 1e12:.1f} ps)")


def print_cpu(corner):
    for name, seconds in corner["cpu"].items():
        if not corner.setdefault("printed", set()) >= {name}:
            print(f"cpu_{name}_s = {seconds:.1f}")
            corner["printed"].add(name)
    sys.stdout.flush()


def ref100_trim(figures, counts, found):
    """The 100 MHz mode's calibration against the 125 MHz mode's.

    The counts per window are the same in both modes, so the band must be.
    The window opens at another phase of the counted clock in each mode, so
    either count may read one less or more, and a difference of counts on a
    step of the trim's rounding moves TRIM by one code (at tt 78 in place of
    79 counts gave TRIM 7 in place of 6). Any larger difference is a bench
    error.
    """
    moved = [abs(figures[name] - counts[name]) for name in ("count_l", "count_h")]
    if (figures["band"] != found["band"] or abs(figures["trim"] - found["trim"]) > 1
            or (figures["trim"] != found["trim"] and max(moved) > 1)):
        raise BenchError(f"pllmodel all on params_ref100.json calibrates to band "
                         f"{figures['band']:.0f} and TRIM {figures['trim']:.0f} with counts "
                         f"{figures['count_l']:.0f} and {figures['count_h']:.0f}, the 125 MHz "
                         f"mode to band {found['band']} and TRIM {found['trim']} with "
                         f"{counts['count_l']:.0f} and {counts['count_h']:.0f}, although the "
                         "counts per window are the same in both modes")
    print(f"ref100_band = {figures['band']:.0f}")
    print(f"ref100_trim = {figures['trim']:.0f}")
    print(f"ref100_count_l = {figures['count_l']:.0f}   (125 MHz mode {counts['count_l']:.0f})")
    print(f"ref100_count_h = {figures['count_h']:.0f}   (125 MHz mode {counts['count_h']:.0f})")


def model_bench(corner, found):
    values = run_model(corner, found["params"], "all",
                       "--trace", os.path.join(corner["dir"], "lock_trace.txt"),
                       "--spectrum", os.path.join(corner["dir"], "phase_noise.txt"))
    figures = model_numbers(values, ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps",
                                     "lock_us", "band", "trim", "vctl_min_v", "vctl_max_v"],
                            "all")
    if (figures["band"], figures["trim"]) != (found["band"], found["trim"]):
        raise BenchError(f"pllmodel all calibrates to band {figures['band']:.0f} and trim "
                         f"{figures['trim']:.0f}, its calibrate task to {found['band']} and "
                         f"{found['trim']}")
    print("model figures: pllmodel all on params.json of this corner (model, from block "
          f"runs on the {netlist.label()}); jitter_ps is an estimate from device noise and "
          "sensitivities")
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "lock_us"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"model_vctl_min_v = {figures['vctl_min_v']:.4f}")
    print(f"model_vctl_max_v = {figures['vctl_max_v']:.4f}")
    print_cpu(corner)
    counts = model_numbers(values, ["count_l", "count_h"], "all")

    # the 100 MHz mode on the same block measurements
    values = run_model(corner, found["params_ref100"], "all",
                       "--trace", os.path.join(corner["dir"], "lock_trace_ref100.txt"),
                       "--spectrum", os.path.join(corner["dir"], "phase_noise_ref100.txt"),
                       name="model_ref100")
    figures = model_numbers(values, ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps",
                                     "lock_us", "band", "trim", "vctl_min_v", "vctl_max_v",
                                     "count_l", "count_h"], "all")
    print("run model_ref100: pllmodel all on params_ref100.json of this corner, the 100 MHz "
          f"mode (model, from block runs on the {netlist.label()}): reference 100 MHz, N = 40, "
          "the pump, detector, zero offsets, PFD reset, feedback latency, pump delay and pump "
          "noise measured with RATE high, every other section as in params.json; calibrated "
          "from reset in the same band as the 125 MHz mode, its TRIM within a code where a "
          "count differs by one; ref100_jitter_ps is an estimate "
          "from device noise and sensitivities from 10 kHz to 50 MHz, with the reference and "
          "feedback paths sampled at 100 MHz")
    ref100_trim(figures, counts, found)
    for name in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_ps", "lock_us"):
        print(f"ref100_{name} = {figures[name]:.4f}")
    print(f"ref100_model_vctl_min_v = {figures['vctl_min_v']:.4f}")
    print(f"ref100_model_vctl_max_v = {figures['vctl_max_v']:.4f}")
    print_cpu(corner)


# ==============================================================================
# Closed-loop runs
# ==============================================================================

def reference_pulse(vdd, delay, period):
    """PULSE values of a reference with real edges, its first edge starting at delay."""
    return (f"0 {vdd:.4f} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{period / 2 - REF_EDGE:.6e} {period:.6e}")


def step_points(start, stop, at):
    return f"[ 0 {start:.4f} {at:.6e} {start:.4f} {at + REF_EDGE:.6e} {stop:.4f} ]"


def control(name, stop, step, vectors):
    return [
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 {step:.4e}",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        "",
    ]


def code_sources(vdd, band, trim):
    lines = code_drives(vdd, "band", band) + code_drives(vdd, "trim", trim)
    lines += [drive("pd", 0.0), drive("preset_sel", vdd), drive("rate", 0.0)]
    return lines


def settle_deck(corner, found):
    """Transistor bias, PFD, pump and filter around the fitted oscillator and divider.

    REF, CP_EN and PRESET_EN are sources that the session alters before
    each run, and the divider's ratio is the fitted model's.
    """
    vdd = corner["vdd"]
    first = MODES[0]
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        *code_sources(vdd, found["band"], found["trim"]),
        f"Vcp_en cp_en_drive 0 PWL(0 0 1 0)",
        "Rcp_en cp_en_drive cp_en 100",
        f"Vpreset_en preset_en_drive 0 PWL(0 {vdd:.4f} 1 {vdd:.4f})",
        "Rpreset_en preset_en_drive preset_en 100",
        f"Vref ref_drive 0 PULSE({reference_pulse(vdd, first.period / 4, first.period)})",
        f"Rref ref_drive ref {REF_SOURCE_OHM}",
        BIAS,
        "* unused bias outputs parked at a diode-like level",
        *[f"Vpark_{net} {net} 0 0.7" for net in ("ib_vco", "ib_div")],
        "Xpfd vdd 0 ref fb up upb dn dnb pfd",
        "Xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 cp_en iref_cp vctl rate cp",
        "Xlpf vdd 0 vctl preset_en preset_sel lpf",
        "* oscillator and divider fitted to runs osc_table, osc_band and osc_cap",
        f"Cvaractor vctl 0 {found['blocks']['vctl_farad']:.4e}",
        "Aoscillator vctl fb_digital oscillator_fit",
        f".model oscillator_fit d_osc(cntl_array=[{fitted_grid(found)}] "
        f"freq_array=[{fitted_rates(found, first)}]",
        "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)",
        "Afeedback [fb_digital] [fb] feedback_edge",
        f".model feedback_edge dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f}",
        f"+ t_rise={FB_EDGE:.3e} t_fall={FB_EDGE:.3e})",
        "* wire loads as in the top level",
        "Cw_vctl vctl 0 15f",
        "Cw_fb fb 0 8f",
        "Cw_up up 0 4f",
        "Cw_upb upb 0 4f",
        "Cw_dn dn 0 4f",
        "Cw_dnb dnb 0 4f",
        "Cw_ref ref 0 8f",
        "",
    ]
    return "\n".join(body)


def fitted_grid(found):
    return " ".join(f"{v:.5f}" for v in found["tables"][found["band"]]["vctl"])


def fitted_rates(found, mode):
    return " ".join(f"{f / mode.ratio:.7e}" for f in found["tables"][found["band"]]["frequency_hz"])


def loop_deck(corner, found):
    """The whole PLL on transistors with its spine and logic loads.

    REF is a B-source whose start (ns) and period (ns) are node voltages, so
    that a paused run can move its phase, and CP_EN rises at the node
    voltage close_at (ns). Neither source sets breakpoints, which TMAX
    makes up for on their 100 ps edges.
    """
    vdd = corner["vdd"]
    edge_ns = REF_EDGE * 1e9
    phase = "(time*1e9 - v(ref_start))"
    cycle = f"({phase} - v(ref_period)*floor({phase}/v(ref_period)))"
    body = [
        f".include {ROOT}/spice/pll.spice",
        f"Vdd vdd 0 {vdd:.4f}",
        *code_sources(vdd, found["band"], found["trim"]),
        drive("preset_en", 0.0),
        f"Vref_start ref_start 0 {FAR_NS:.1f}",
        f"Vref_period ref_period 0 {MODES[0].period * 1e9:.4f}",
        f"Bref ref_drive 0 V = {vdd:.4f} * u({phase}) * max(0, min(1, min({cycle}/{edge_ns}, "
        f"(0.5*v(ref_period) + {edge_ns} - {cycle})/{edge_ns})))",
        f"Rref ref_drive ref {REF_SOURCE_OHM}",
        f"Vclose_at close_at 0 {FAR_NS:.1f}",
        f"Bcp_en cp_en_drive 0 V = {vdd:.4f} * max(0, min(1, (time*1e9 - v(close_at))/{edge_ns}))",
        "Rcp_en cp_en_drive cp_en 100",
        "Xpll vdd 0 pd ref band3 band2 band1 band0 trim3 trim2 trim1 trim0",
        "+ cp_en preset_en preset_sel spine_i spine_ib spine_q spine_qb ref62 fb62 rate pll",
        "* spine loads: 500 um of metal 4 into 200 fF at the far end",
    ]
    for phase_name in ("i", "ib", "q", "qb"):
        body.append(f"Rspine_{phase_name} spine_{phase_name} far_{phase_name} "
                    "sky130_fd_pr__res_generic_m4 w=1 l=500")
        body.append(f"Xspine_{phase_name} far_{phase_name} 0 sky130_fd_pr__cap_mim_m3_1 "
                    "w=10 l=10")
    body += [
        "* logic inputs",
        "Cref62 ref62 0 5f",
        "Cfb62 fb62 0 5f",
        "* ladder off: VCTL starts at the lock point on C1 and C2",
        f".ic v(xpll.vctl)={found['vctl']:.5f} v(xpll.outp)=0.70 v(xpll.outn)=0.50",
        "+ v(xpll.ph_i)=1.29 v(xpll.ph_ib)=1.27 v(xpll.d2p)=1.2 v(xpll.d2n)=0.4",
        "",
    ]
    return "\n".join(body)


SETTLE_VECTORS = ["ref", "fb", "vctl"]
SETTLE_PROBES = ["v(ref)", "v(fb)", "v(vctl)"]
LOOP_VECTORS = ["ref", "fb", "osc", "vctl", "plate", "ivdd", "ref62", "fb62", "up", "dn"]
LOOP_PROBES = ["v(ref)", "v(xpll.fb)", "v(xpll.outp,xpll.outn)", "v(xpll.vctl)",
               "v(xpll.xlpf.czero)", "i(vdd)", "v(ref62)", "v(fb62)", "v(xpll.up)",
               "v(xpll.dn)"]


def visited(columns, table, run):
    """VCTL range of a whole run, which must stay inside the oscillator table."""
    time = columns["time"]
    low, high = measure.value_range(time, columns["vctl"], float(time[0]), float(time[-1]))
    if low < table["vctl"][0] or high > table["vctl"][-1]:
        raise BenchError(f"run {run} takes VCTL from {low:.4f} to {high:.4f} V, outside its "
                         f"oscillator table of {table['vctl'][0]:.4f} to "
                         f"{table['vctl'][-1]:.4f} V")
    return low, high


def paired_spacing(columns, level, close, period):
    ref_edges = measure.crossings(columns["time"], columns["ref"], level)
    fb_edges = measure.crossings(columns["time"], columns["fb"], level)
    times, spacing = measure.edge_spacing(ref_edges, fb_edges, period)
    closed = times > close
    return fb_edges, times[closed], spacing[closed]


def session_call(session, corner, run, lines, label=None):
    corner["cpu"][run] = corner["cpu"].get(run, 0.0) + session.call(lines, label)


# ------------------------------------------------------------------------------
# Settling from the preset
# ------------------------------------------------------------------------------

def settle(session, corner, found, mode):
    """Settling run from V_H with REF leading by PHASE_ERROR, ladder released at the close.

    An open run with REF at a quarter period places REF; the closed run then
    goes on until the spacing has settled and held.
    """
    vdd = corner["vdd"]
    period = mode.period
    tmax = period / SETTLE_STEPS
    opened, run = f"{mode.prefix}settle_open", f"{mode.prefix}settle"
    setup = [
        f"altermod oscillator_fit freq_array = [ {fitted_rates(found, mode)} ]",
        f"alter vrate dc = {mode.rate * vdd:.4f}",
        f"alter @vref[pulse] = [ {reference_pulse(vdd, period / 4, period)} ]",
        "alter @vcp_en[pwl] = [ 0 0 1 0 ]",
        f"alter @vpreset_en[pwl] = [ 0 {vdd:.4f} 1 {vdd:.4f} ]",
        f"tran 1p {PRE_RUN:.6e} 0 {tmax:.4e}",
        f"wrdata {opened}.txt " + " ".join(SETTLE_PROBES),
    ]
    session_call(session, corner, opened, setup, opened)
    columns = wave(corner, opened, SETTLE_VECTORS)
    feedback = measure.crossings(columns["time"], columns["fb"], vdd / 2)
    later = feedback[feedback > CLOSE_AFTER]
    if later.size == 0:
        raise BenchError(f"no feedback edge after {CLOSE_AFTER * 1e9:.0f} ns in run {opened}")

    # the source's ramp starts half an edge before REF crosses mid-supply
    first_ref = float(later[0]) - PHASE_ERROR - REF_EDGE / 2
    close = first_ref - period / 2
    held = (HOLD_EDGES + HOLD_GUARD) * period
    most = close + SETTLE_LIMIT + held
    write = f"wrdata {run}.txt " + " ".join(SETTLE_PROBES)
    lines = [
        f"alter @vref[pulse] = [ {reference_pulse(vdd, first_ref % period, period)} ]",
        f"alter @vcp_en[pwl] = {step_points(0.0, vdd, close)}",
        f"alter @vpreset_en[pwl] = {step_points(vdd, 0.0, close)}",
        f"stop when time > {close + held:.6e}",
        f"tran 1p {most:.6e} 0 {tmax:.4e}",
        write,
    ]
    label = run
    while True:
        session_call(session, corner, run, lines, label)
        label = None
        columns = wave(corner, run, SETTLE_VECTORS)
        _, times, spacing = paired_spacing(columns, vdd / 2, close, period)
        reached = float(columns["time"][-1])
        if reached >= most - period / 2:
            break
        try:
            settled = measure.settle_time(times, spacing, close, SETTLE_BAND, HOLD_EDGES)
        except measure.MeasureError:
            pause = reached + SETTLE_CHECK * period
        else:
            pause = close + settled + held
            if reached >= pause:
                break
        lines = ["delete all", f"stop when time > {min(pause, most):.6e}", "resume", write]

    table = found["tables"][found["band"]]
    start_vctl = measure.mean_over(columns["time"], columns["vctl"], close - period, close)
    low, high = visited(columns, table, run)
    return {
        "settle_ns": measure.settle_time(times, spacing, close, SETTLE_BAND, HOLD_EDGES) * 1e9,
        "hold_pp_ps": measure.hold_peak_to_peak(spacing, HOLD_EDGES) * 1e12,
        "start_vctl": start_vctl, "low": low, "high": high,
        "length_ns": (reached - close) * 1e9,
    }


# ------------------------------------------------------------------------------
# Whole PLL
# ------------------------------------------------------------------------------

def running_rate(columns, before, run):
    """Oscillator frequency and mean VCTL over the RUNNING_CYCLES cycles before a time."""
    time = columns["time"]
    edges = measure.crossings(time, columns["osc"], 0.0)
    edges = edges[edges <= before]
    if edges.size < RUNNING_CYCLES + 1:
        raise BenchError(f"run {run}: {edges.size} oscillator edges before "
                         f"{before * 1e9:.2f} ns, {RUNNING_CYCLES + 1} needed")
    first, last = float(edges[-1 - RUNNING_CYCLES]), float(edges[-1])
    return RUNNING_CYCLES / (last - first), measure.mean_over(time, columns["vctl"], first, last)


def place_reference(session, corner, mode, run, lead, place_at, stop):
    """Starts a whole-PLL run in the session and places REF for the close.

    Returns the close and the columns up to the placing pause.
    """
    vdd = corner["vdd"]
    period = mode.period
    write = f"wrdata {run}.txt " + " ".join(LOOP_PROBES)
    lines = [
        f"alter vrate dc = {mode.rate * vdd:.4f}",
        f"alter vref_period dc = {period * 1e9:.4f}",
        f"alter vref_start dc = {period * PROVISIONAL_SHARE * 1e9:.4f}",
        f"alter vclose_at dc = {FAR_NS:.1f}",
        f"stop when time > {place_at:.6e}",
        f"tran 1p {stop:.6e} 0 {TMAX:.4e}",
        write,
    ]
    session_call(session, corner, run, lines, run)
    columns = wave(corner, run, LOOP_VECTORS)
    feedback = measure.crossings(columns["time"], columns["fb"], vdd / 2)
    if feedback.size == 0:
        raise BenchError(f"run {run}: no feedback edge by {place_at * 1e9:.1f} ns")
    rate, _ = running_rate(columns, float(columns["time"][-1]), run)
    feedback_period = mode.ratio / rate
    next_edge = float(feedback[-1]) + feedback_period
    pause = next_edge + PLACE_AFTER_EDGE * period

    session_call(session, corner, run, ["delete all", f"stop when time > {pause:.6e}", "resume",
                                        write])
    columns = wave(corner, run, LOOP_VECTORS)
    time = columns["time"]
    reached = float(time[-1])
    feedback = measure.crossings(time, columns["fb"], vdd / 2)
    if feedback.size == 0 or abs(float(feedback[-1]) - next_edge) > PLACE_AFTER_EDGE * period:
        raise BenchError(f"run {run}: the feedback edge expected at {next_edge * 1e9:.3f} ns "
                         "did not come")
    # A detector that holds DN pairs each FB edge with the REF edge after it,
    # as the tank's start leaves it at some corners. One REF edge just after
    # the pause resets it, and REF is then held low again until its placed edge.
    if columns["up"][-1] > vdd / 2:
        raise BenchError(f"run {run}: the detector holds UP {reached * 1e9:.2f} ns, an eighth "
                         "of a period after an FB edge")
    if columns["dn"][-1] > vdd / 2:
        reset = reached + RESET_EDGE_AFTER
        pause = reset + PLACE_AFTER_EDGE * period
        session_call(session, corner, run, [f"alter vref_start dc = {reset * 1e9:.6f}",
                                            "delete all", f"stop when time > {pause:.6e}",
                                            "resume", write])
        columns = wave(corner, run, LOOP_VECTORS)
        if max(columns["up"][-1], columns["dn"][-1]) > vdd / 2:
            raise BenchError(f"run {run}: a REF edge at {reset * 1e9:.2f} ns did not reset the "
                             "detector")

    rate, _ = running_rate(columns, reached, run)
    # the source's ramp starts half an edge before REF crosses mid-supply
    first_ref = float(feedback[-1]) + mode.ratio / rate - lead - REF_EDGE / 2
    close = first_ref - period / 2
    session_call(session, corner, run, [f"alter vref_start dc = {first_ref * 1e9:.6f}",
                                        f"alter vclose_at dc = {close * 1e9:.6f}"])
    return close


def lock_window(columns, level, close, mode, run):
    """FB edges of the first LOCK_CYCLES reference cycles after the close and their counts."""
    fb_edges = measure.crossings(columns["time"], columns["fb"], level)
    window = fb_edges[fb_edges > close][:LOCK_CYCLES + 1]
    if window.size < LOCK_CYCLES + 1:
        raise BenchError(f"{window.size} feedback edges after closing in run {run}, "
                         f"{LOCK_CYCLES + 1} needed")
    oscillator = measure.crossings(columns["time"], columns["osc"], 0.0)
    quarter = mode.period / 4
    oscillator = oscillator[(oscillator > window[0] - quarter)
                            & (oscillator < window[-1] + quarter)]
    errors, _ = measure.count_errors(window, oscillator, mode.ratio)
    return window, errors


def lock_figures(corner, columns, close, start, mode, run):
    """Count, power, VCTL change and FB62's clearance over the ten cycles after the close."""
    vdd = corner["vdd"]
    window, errors = lock_window(columns, vdd / 2, close, mode, run)
    time = columns["time"]
    power = -measure.average_power(time, vdd, columns["ivdd"], window[0], window[-1])
    settled = measure.mean_over(time, columns["vctl"], window[-1] - mode.period, window[-1])
    ref62 = measure.crossings(time, columns["ref62"], vdd / 2)
    ref62 = ref62[(ref62 >= window[0]) & (ref62 <= window[-1])]
    fb62 = np.sort(np.concatenate([measure.crossings(time, columns["fb62"], vdd / 2),
                                   measure.crossings(time, columns["fb62"], vdd / 2, False)]))
    fb62 = fb62[fb62 > close]
    return {
        "window": window, "count_errors": errors, "power_mw": power * 1e3,
        "change": settled - start, "clearance_ns": measure.sampling_clearance(ref62, fb62) * 1e9,
    }


def step_transient(session, corner, found):
    """Whole PLL from the lock VCTL, REF STEP early at the close, run past both undershoots.

    The whole PLL's frequency is read over the cycles before the close, the
    model's step is run from there, and the run goes on past the later
    undershoot minimum of the two.
    """
    vdd = corner["vdd"]
    mode = MODES[0]
    table = found["tables"][found["band"]]
    most = STEP_PLACE_AT + 2 * REF_PERIOD + STEP_RUN_MOST
    close = place_reference(session, corner, mode, "step", STEP, STEP_PLACE_AT, most)
    write = f"wrdata step.txt {' '.join(LOOP_PROBES)}"

    session_call(session, corner, "step", ["delete all", f"stop when time > {close:.6e}", "resume",
                                           write])
    columns = wave(corner, "step", LOOP_VECTORS)
    running, running_vctl = running_rate(columns, close, "step")
    # the model's own table lookup, so that its band can be shifted by the difference
    tabled = float(np.interp(running_vctl, table["vctl"], table["frequency_hz"]))
    start = measure.mean_over(columns["time"], columns["plate"], close - REF_PERIOD, close)
    opened = {"close": close, "start": start, "running": running, "offset": running - tabled,
              "running_vctl": running_vctl}
    model = model_step(corner, found, opened)

    # pauses a quarter period after a REF edge, so that its FB edge is in
    after_edge = REF_PERIOD / 4
    pause = close + model["undershoot_at"] + UNDERSHOOT_TAIL + after_edge
    while True:
        session_call(session, corner, "step", ["delete all",
                                               f"stop when time > {min(pause, most):.6e}",
                                               "resume", write])
        columns = wave(corner, "step", LOOP_VECTORS)
        _, times, spacing = paired_spacing(columns, vdd / 2, close, REF_PERIOD)
        reached = float(columns["time"][-1])
        try:
            undershoot, at = measure.step_undershoot(times, spacing, close)
        except measure.MeasureError as error:
            if reached >= most - REF_PERIOD / 2:
                raise BenchError(f"run step: {error}") from None
            last = float(times[-1]) if times.size else reached
            pause = max(last + REF_PERIOD, reached) + after_edge
        else:
            pause = max(at, close + model["undershoot_at"]) + UNDERSHOOT_TAIL + after_edge
            if reached >= pause or reached >= most - REF_PERIOD / 2:
                break

    ran = lock_figures(corner, columns, close, start, mode, "step")
    low, high = visited(columns, table, "step")
    ran.update({
        "times": times, "spacing": spacing, "low": low, "high": high,
        "length_ns": (reached - close) * 1e9, "undershoot": undershoot,
        "undershoot_at": at - close,
        "ms_per_step": corner["cpu"]["step"] / columns["time"].size * 1e3,
    })
    return opened, model, ran


def lock_transient(session, corner, found):
    """Ten 100 MHz reference cycles on the whole PLL from the lock VCTL, FB LOCK_LATE late."""
    mode = MODES[1]
    period = mode.period
    run = f"{mode.prefix}lock"
    most = LOCK_PLACE_AT + (LOCK_CYCLES + 4) * period
    close = place_reference(session, corner, mode, run, LOCK_LATE, LOCK_PLACE_AT, most)
    # a quarter period past the last FB edge of the window
    end = close + period / 2 + LOCK_LATE + LOCK_CYCLES * period + period / 4
    session_call(session, corner, run, ["delete all", f"stop when time > {end:.6e}", "resume",
                                        f"wrdata {run}.txt {' '.join(LOOP_PROBES)}"])
    columns = wave(corner, run, LOOP_VECTORS)
    start = measure.mean_over(columns["time"], columns["plate"], close - period, close)
    ran = lock_figures(corner, columns, close, start, mode, run)
    low, high = visited(columns, found["tables"][found["band"]], run)
    ran.update({"start": start, "low": low, "high": high,
                "length_ns": (float(columns["time"][-1]) - close) * 1e9})
    return ran


def model_step(corner, found, opened):
    """The model's response from the same start, its table shifted to the whole PLL's rate.

    The model's REF edges sit half a period after each multiple of the
    period from its own zero, which is the transistor run's close.
    """
    params = parameters_file(corner, found["blocks"], found["tables"],
                             os.path.join(corner["dir"], "params_step.json"),
                             {"band": found["band"], "hz": opened["offset"]})
    output = os.path.join(corner["dir"], "model_step.txt")
    values = run_model(corner, params, "step", "--band", found["band"], "--trim", found["trim"],
                       "--vctl", f"{opened['start']:.6f}", "--step-ps", f"{-STEP * 1e12:.1f}",
                       "--at-ns", "0", "--run-ns", f"{MODEL_STEP_RUN * 1e9:.1f}",
                       "--output", output)
    bounds = model_numbers(values, ["step_vctl_min_v", "step_vctl_max_v"], "step")
    try:
        data = np.loadtxt(output, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"pllmodel step output: {error}") from None
    if data.shape[1] != 3:
        raise BenchError(f"pllmodel step output has {data.shape[1]} columns, 3 expected")
    time, vctl, spacing = (np.ascontiguousarray(data[:, column]) for column in range(3))
    within_divider(found["blocks"]["divider"],
                   *rate_range(found["tables"][found["band"]], bounds["step_vctl_min_v"],
                               bounds["step_vctl_max_v"], opened["offset"]),
                   f"pllmodel step in band {found['band']}")
    # the first REF edge's pair is held from half a period on
    undershoot, at = measure.step_undershoot(time, spacing, REF_PERIOD)
    return {"low": bounds["step_vctl_min_v"], "high": bounds["step_vctl_max_v"],
            "time": time, "spacing": spacing, "vctl": vctl,
            "undershoot": undershoot, "undershoot_at": at}


def model_against(opened, ran, model):
    """VCTL change of the model over the same ten cycles, and the agreement of the spacing."""
    close = opened["close"]
    time, spacing = model["time"], model["spacing"]
    end = ran["window"][-1] - close
    settled = measure.mean_over(time, model["vctl"], end - REF_PERIOD, end)
    # held spacing compared half a period after each REF edge
    compared = ran["times"] - close + REF_PERIOD / 2
    inside = compared < time[-1]
    agreement = measure.agreement_pct(compared[inside], ran["spacing"][inside], time, spacing,
                                      STEP, compared[0], compared[inside][-1])
    return settled - opened["start"], agreement


def print_settle(mode, settled):
    name = f"{mode.prefix}settle"
    rate = "low" if mode.rate == 0 else "high"
    print(f"run {name}: oscillator and /{mode.ratio} behavioural, fitted to the oscillator table "
          f"and run osc_cap of this corner; bias, PFD, pump (RATE {rate}) and filter on "
          f"transistors (schematic); {mode.reference_hz / 1e6:.0f} MHz reference; VCTL held at "
          "V_H by the ladder until the close, ladder released as CP_EN rises, REF leading by "
          f"{PHASE_ERROR * 1e9:.1f} ns, placed by run {name}_open in the same session; "
          f"{settled['length_ns']:.0f} ns from the close, until the spacing has held its "
          f"{SETTLE_BAND * 1e12:.0f} ps band for {HOLD_EDGES + HOLD_GUARD} cycles, trap, TMAX "
          f"{mode.period / SETTLE_STEPS * 1e12:.0f} ps")
    print(f"{mode.prefix}settle_ns = {settled['settle_ns']:.1f}")
    print(f"{mode.prefix}hold_pp_ps = {settled['hold_pp_ps']:.2f}")
    print(f"{mode.prefix}settle_start_vctl_v = {settled['start_vctl']:.4f}")
    print(f"{mode.prefix}settle_vctl_min_v = {settled['low']:.4f}")
    print(f"{mode.prefix}settle_vctl_max_v = {settled['high']:.4f}")


def print_step(opened, model, ran):
    print(f"run step: whole PLL on transistors ({netlist.label()}, wire loads, spine loads), "
          "RATE low, started in lock at the table's 4.000 GHz VCTL, REF placed in the run "
          f"{STEP * 1e12:.0f} ps ahead of FB from the close; {ran['length_ns']:.0f} ns from the "
          "close, a reference cycle past the later undershoot minimum of the two, trap, "
          f"TMAX {TMAX * 1e12:.1f} ps; its first {LOCK_CYCLES} reference cycles give count, "
          "power, correction and FB62's clearance before REF62's rising edges; the whole PLL's "
          f"frequency over the {RUNNING_CYCLES} oscillator cycles before the close; model: "
          "pllmodel step on params_step.json, whose calibrated band is shifted by that "
          "frequency's offset")
    print(f"count_errors = {ran['count_errors']}")
    print(f"power_mw = {ran['power_mw']:.2f}")
    print(f"correction_mv = {ran['change'] * 1e3:.3f}")
    print(f"model_correction_mv = {model['change'] * 1e3:.3f}")
    print(f"correction_ratio = {ran['change'] / model['change']:.3f}")
    print(f"agreement_pct = {model['agreement']:.2f}")
    print(f"fb62_clearance_ns = {ran['clearance_ns']:.3f}")
    print(f"step_undershoot_ps = {ran['undershoot'] * 1e12:.2f}")
    print(f"step_undershoot_ns = {ran['undershoot_at'] * 1e9:.1f}")
    print(f"model_undershoot_ps = {model['undershoot'] * 1e12:.2f}")
    print(f"model_undershoot_ns = {model['undershoot_at'] * 1e9:.1f}")
    print(f"step_close_ns = {opened['close'] * 1e9:.2f}")
    print(f"step_start_vctl_v = {opened['start']:.4f}")
    print(f"pll_running_ghz = {opened['running'] / 1e9:.5f}")
    print(f"pll_running_vctl_v = {opened['running_vctl']:.4f}")
    print(f"pll_offset_mhz = {opened['offset'] / 1e6:.3f}")
    print(f"step_vctl_min_v = {ran['low']:.4f}")
    print(f"step_vctl_max_v = {ran['high']:.4f}")
    print(f"model_step_vctl_min_v = {model['low']:.4f}")
    print(f"model_step_vctl_max_v = {model['high']:.4f}")
    print(f"ms_per_step = {ran['ms_per_step']:.2f}")


def print_lock(mode, locked):
    print(f"run {mode.prefix}lock: whole PLL on transistors ({netlist.label()}, wire loads, "
          f"spine loads), RATE high, {mode.reference_hz / 1e6:.0f} MHz reference, started in "
          "lock at the table's 4.000 GHz VCTL, REF placed in the run "
          f"{LOCK_LATE * 1e12:.0f} ps ahead of FB from the close; {LOCK_CYCLES} reference cycles "
          f"from the close counted at {mode.ratio} oscillator periods, trap, TMAX "
          f"{TMAX * 1e12:.1f} ps; it follows run step in the same session")
    print(f"{mode.prefix}count_errors = {locked['count_errors']}")
    print(f"{mode.prefix}power_mw = {locked['power_mw']:.2f}")
    print(f"{mode.prefix}correction_mv = {locked['change'] * 1e3:.3f}")
    print(f"{mode.prefix}fb62_clearance_ns = {locked['clearance_ns']:.3f}")
    print(f"{mode.prefix}lock_start_vctl_v = {locked['start']:.4f}")
    print(f"{mode.prefix}lock_vctl_min_v = {locked['low']:.4f}")
    print(f"{mode.prefix}lock_vctl_max_v = {locked['high']:.4f}")


def loop_bench(corner, found):
    session = spice.Session("settle", settle_deck(corner, found), corner)
    corner["cpu"]["settle_open"] = session.cpu_total
    try:
        for mode in MODES:
            print_settle(mode, settle(session, corner, found, mode))
            print_cpu(corner)
    finally:
        session.close()

    session = spice.Session("step", loop_deck(corner, found), corner)
    corner["cpu"]["step"] = session.cpu_total
    try:
        opened, model, ran = step_transient(session, corner, found)
        model["change"], model["agreement"] = model_against(opened, ran, model)
        if model["change"] == 0:
            raise BenchError("the model's VCTL does not move in ten cycles with FB late")
        print_step(opened, model, ran)
        print_cpu(corner)
        print_lock(MODES[1], lock_transient(session, corner, found))
        print_cpu(corner)
    finally:
        session.close()


# ==============================================================================
# Main
# ==============================================================================

def main():
    benches = ("model", "loop")
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print(f"usage: loop.py {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        corner = dict(spice.corner("temp", "name"), cpu={})
    except spice.SpiceError as error:
        print(f"loop bench: environment incomplete: {error}", file=sys.stderr)
        return 2

    status = 0
    try:
        found = characterise(corner, sys.argv[1])
        print_blocks(corner, found)
        if sys.argv[1] == "model":
            model_bench(corner, found)
        else:
            loop_bench(corner, found)
    except (BenchError, spice.SpiceError, measure.MeasureError, noise.NoiseError,
            pump.PumpError) as error:
        sys.stdout.flush()
        print(f"loop bench failed: {error}", file=sys.stderr)
        status = 1

    # every child process of the bench, the noise section's and a failed bench's included
    print_cpu(corner)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_total_s = {spent.ru_utime + spent.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
