#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spur.py    reference spur and static phase of PFD, pump and filter
# ------------------------------------------------------------------------------
"""Sign-off bench `spur`, run once for each corner.

Reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD and prints
its figures as 'name = value' lines.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import spice  # noqa: E402

F_TARGET = 4.000e9
RATIO = 32
F_REF = F_TARGET / RATIO
REF_PERIOD = 1.0 / F_REF
TMAX_OSCILLATOR = 1.0 / (50 * F_TARGET)
TMAX_EDGE = REF_PERIOD / 200

REF_EDGE = 100e-12
REF_SOURCE_OHM = 50
FB_EDGE = 30e-12
FIRST_EDGE = 2e-9
RUN_TAIL = 0.2e-9

V_LOW_RATIO = 0.40
V_HIGH_RATIO = 0.80
SPAN_ENDS = (0.09, 0.60)

# calibration as the logic does it: one count a feedback period in its
# 1900-cycle trim windows, which is 4.0 GHz / 3800 of the oscillator in both modes
BAND_MARGIN = 20e6
TRIM_CYCLES = 1900
COUNT_HZ = F_TARGET / (2 * TRIM_CYCLES)
UNITS_BASE = 12
TRIM_MAX = 15
LOOP_CONSTANT = 1444

OSCILLATOR_RUN = 6e-9
OSCILLATOR_CYCLES = 16
TANGENT_STEP = 0.02
CAP_AT = 2e-9
CAP_WINDOW = 3e-9

# At the default reltol the net charge of a cycle scatters by 2 fC (10 ps of
# static phase) as the FB delay moves by 0.1 ps; at 1e-4 it is smooth.
CHARGE_OPTIONS = ".options reltol=1e-4"

SEARCH_LIMITS = (60e-12, 150e-12)
SEARCH_TOLERANCE = 0.3e-12
SEARCH_ROUGH = 0.3e-15
SEARCH_STEPS = 5
SLOPE_SPAN = 1e-12
SEARCH_CYCLES = 2
TONE_CYCLES = 2
TONE_STEPS = 2
TONE_PHASES = 4
TONE_TAIL = 0.5e-9
TANK_CYCLES = 16


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Deck parts
# ==============================================================================

def code_sources(vdd, prefix, trim):
    """TRIM, enable and preset pins from logic levels, each through 100 ohm."""
    levels = {f"trim{bit}": (trim >> bit) & 1 for bit in range(4)}
    levels.update({"cp_en": 1, "preset_en": 0, "preset_sel": 0})
    lines = []
    for net, level in levels.items():
        lines.append(f"V{prefix}{net} {prefix}{net}_drive 0 {level * vdd:.4f}")
        lines.append(f"R{prefix}{net} {prefix}{net}_drive {prefix}{net} 100")
    return lines


def oscillator_lines(vdd, prefix, vctl, band_nets, divider=True):
    """Oscillator and coil on their own bias block, with the divider where frequency counts."""
    lines = [
        f"Vpd_{prefix} {prefix}pd 0 0",
        f"Xbias_{prefix} vdd 0 {prefix}pd {prefix}ib_vco {prefix}ib_div {prefix}iref_osc bias",
    ] + tank_lines(prefix, vctl, band_nets, f"{prefix}ib_vco")
    parked = ["iref_osc"]
    if divider:
        lines += [
            f"Xdiv_{prefix} vdd 0 {prefix}outp {prefix}outn {prefix}ph_i {prefix}ph_ib "
            f"{prefix}ph_q {prefix}ph_qb {prefix}d2p {prefix}d2n {prefix}ib_div quaddiv",
            "* converter inputs and wiring on the divider outputs",
        ]
        for net in ("ph_i", "ph_ib", "ph_q", "ph_qb", "d2p", "d2n"):
            lines.append(f"Cload_{prefix}{net} {prefix}{net} 0 14f")
    else:
        parked.append("ib_div")
    lines.append("* unused bias outputs parked at a diode-like level")
    for net in parked:
        lines.append(f"Vpark_{prefix}{net} {prefix}{net} 0 0.7")
    return lines


def tank_lines(prefix, vctl, band_nets, bias_current):
    return [
        f"Xvco_{prefix} vdd 0 {prefix}ct {prefix}outp {prefix}outn {vctl} {band_nets} "
        f"{bias_current} vco",
        f"Xcoil_{prefix} {prefix}outp {prefix}outn {prefix}ct 0 coil",
        f"Cw_{prefix}outp {prefix}outp 0 12f",
        f"Cw_{prefix}outn {prefix}outn 0 12f",
    ]


def oscillator_start(prefix, divider=True):
    """The tank starts at a zero crossing with its coil current near the peak.

    In the operating point under .ic each coil half carries the voltage
    across it over its 1.8 ohm, so 62 mV between OUTP and OUTN stores about
    17 mA, the peak current of a 0.43 V swing at 4 GHz. A start at the
    voltage peak would instead put amperes in the coil, and the varactor
    gates and bank plates would then take 30 ns to recover. The divider's
    first stage starts 20 mV apart, since a symmetric netlist holds the
    balanced states that mismatch breaks in silicon.
    """
    start = f"v({prefix}outp)=0.551 v({prefix}outn)=0.489"
    return start + (f" v({prefix}ph_i)=1.29 v({prefix}ph_ib)=1.27" if divider else "")


# ==============================================================================
# Oscillator: band, Kvco, TRIM and VCTL capacitance
# ==============================================================================

class Oscillator:
    """Oscillator points in one session, VCTL from a source.

    A point is (band, vctl, step): with a step, VCTL rises by TANGENT_STEP at
    CAP_AT, and its charge against the same point without the step gives the
    oscillator's VCTL capacitance over the next CAP_WINDOW.
    """

    def __init__(self, corner):
        self.corner = corner
        vdd = corner["vdd"]
        body = [f"Vdd vdd 0 {vdd:.4f}",
                "Vvctl vctl 0 dc 0.9 pulse(0.9 0.9 1n 100p 100p 1u 2u)"]
        body += [f"Vband{bit} band{bit} 0 0" for bit in range(4)]
        body += oscillator_lines(vdd, "", "vctl", "band3 band2 band1 band0")
        body += [f".ic {oscillator_start('')}", ""]
        self.session = spice.Session("spur_vco", "\n".join(body), corner)
        self.count = 0

    def point(self, band, vctl, step=0.0):
        vdd = self.corner["vdd"]
        self.count += 1
        name = f"spur_vco_{self.count}"
        lines = [f"alter vband{bit} dc={((band >> bit) & 1) * vdd:.4f}" for bit in range(4)]
        lines += [f"alter vvctl dc={vctl:.5f}",
                  f"alter @vvctl[pulse] = [ {vctl:.5f} {vctl + step:.5f} {CAP_AT:.4e} "
                  f"100p 100p 1u 2u ]",
                  f"tran 1p {OSCILLATOR_RUN:.4e} 0 {TMAX_OSCILLATOR:.4e}",
                  f"wrdata {name}.txt v(outp,outn) i(vvctl)",
                  "destroy all", "reset"]
        self.session.call(lines, name)
        return measure.read_wrdata(os.path.join(self.corner["dir"], f"{name}.txt"),
                                   ["tank", "ivctl"])

    def frequency(self, band, vctl):
        wave = self.point(band, vctl)
        return measure.frequency(wave["time"], wave["tank"], 0.0, OSCILLATOR_CYCLES), wave

    def capacitance(self, band, vctl, still):
        """Charge of the stepped point less that of the still one, over the step.

        The slope of the mean source current against VCTL, times the window,
        is the charge drawn per volt.
        """
        wave = self.point(band, vctl, TANGENT_STEP)
        stop = CAP_AT + CAP_WINDOW
        currents = [measure.mean_over(run["time"], run["ivctl"], CAP_AT, stop)
                    for run in (still, wave)]
        slope = measure.tangent([vctl, vctl + TANGENT_STEP], currents, vctl)
        return -slope * CAP_WINDOW


def calibrate(corner):
    """BAND by the logic's search at V_L, TRIM from the counts at V_L and V_H."""
    vdd = corner["vdd"]
    v_low, v_high = V_LOW_RATIO * vdd, V_HIGH_RATIO * vdd
    oscillator = Oscillator(corner)
    try:
        # lowest band whose V_L frequency clears the target by the search margin
        low, high, tried = 0, 15, {}
        while low < high:
            middle = (low + high) // 2
            tried[middle] = oscillator.frequency(middle, v_low)[0]
            if tried[middle] >= F_TARGET + BAND_MARGIN:
                high = middle
            else:
                low = middle + 1
        band = low
        if band not in tried:
            tried[band] = oscillator.frequency(band, v_low)[0]
        if tried[band] < F_TARGET + BAND_MARGIN:
            raise BenchError(f"no band reaches {(F_TARGET + BAND_MARGIN) / 1e9:.3f} GHz at "
                             f"V_L; band {band} gives {tried[band] / 1e9:.4f} GHz")

        # tangent pairs and capacitance at both ends of the lock span, then V_H
        ends = [v_low + offset for offset in SPAN_ENDS]
        grid, tuning, capacitance = [v_low], [tried[band]], []
        for end in ends:
            below, still = oscillator.frequency(band, end - TANGENT_STEP / 2)
            above, _ = oscillator.frequency(band, end + TANGENT_STEP / 2)
            grid += [end - TANGENT_STEP / 2, end + TANGENT_STEP / 2]
            tuning += [below, above]
            capacitance.append(oscillator.capacitance(band, end - TANGENT_STEP / 2, still))
        f_high = oscillator.frequency(band, v_high)[0]
        grid.append(v_high)
        tuning.append(f_high)
    finally:
        oscillator.session.close()

    if np.any(np.diff(tuning) >= 0):
        raise BenchError(f"band {band}: frequency does not fall as VCTL rises: "
                         + ", ".join(f"{f / 1e9:.4f}" for f in tuning))
    count_low = int(tried[band] // COUNT_HZ)
    count_high = int(f_high // COUNT_HZ)
    delta = count_low - count_high
    trim = min(range(TRIM_MAX + 1),
               key=lambda code: abs((UNITS_BASE + code) * delta - LOOP_CONSTANT))
    return {
        "band": band, "trim": trim, "delta_count": delta, "ends": ends,
        "kvco": [abs(measure.tangent(grid, tuning, end)) for end in ends],
        "capacitance": capacitance, "f_low": tried[band], "f_high": f_high,
        "points": oscillator.count, "cpu": oscillator.session.cpu_total,
    }


# ==============================================================================
# PFD, pump and filter
# ==============================================================================

def loop_lines(vdd, prefix, trim, vctl_load, oscillator=False):
    """REF, FB, PFD, pump, filter and the bias block, which feeds the oscillator if asked."""
    lines = [
        f"* reference through 50 ohm with {REF_EDGE * 1e12:.0f} ps edges",
        f"Vref_{prefix} {prefix}ref_drive 0 pulse(0 {vdd:.4f} {FIRST_EDGE:.4e} {REF_EDGE:.3e} "
        f"{REF_EDGE:.3e} {REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})",
        f"Rref_{prefix} {prefix}ref_drive {prefix}ref {REF_SOURCE_OHM}",
        f"* feedback from an inverter the size of the divider's output stage",
        f"Vfb_{prefix} {prefix}fb_drive 0 pulse({vdd:.4f} 0 {FIRST_EDGE:.4e} {FB_EDGE:.3e} "
        f"{FB_EDGE:.3e} {REF_PERIOD / 2 - FB_EDGE:.4e} {REF_PERIOD:.4e})",
        f"Rfb_{prefix} {prefix}fb_drive {prefix}fb_in 50",
        f"Xfbn_{prefix} {prefix}fb {prefix}fb_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 "
        "ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        f"Xfbp_{prefix} {prefix}fb {prefix}fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 "
        "ad=0.435 as=0.435 pd=3.58 ps=3.58",
        f"Vpd_{prefix}b {prefix}pdb 0 0",
        f"Xbias_{prefix}b vdd 0 {prefix}pdb {prefix}ib_vco {prefix}ib_div {prefix}iref_cp bias",
        "* unused bias outputs parked at a diode-like level",
    ]
    for net in ("ib_vco", "ib_div"):
        if not (oscillator and net == "ib_vco"):
            lines.append(f"Vpark_{prefix}{net} {prefix}{net} 0 0.7")
    lines += code_sources(vdd, prefix, trim)
    lines += [
        f"Xpfd_{prefix} vdd 0 {prefix}ref {prefix}fb {prefix}up {prefix}upb {prefix}dn "
        f"{prefix}dnb pfd",
        f"Xcp_{prefix} vdd 0 {prefix}up {prefix}upb {prefix}dn {prefix}dnb {prefix}trim3 "
        f"{prefix}trim2 {prefix}trim1 {prefix}trim0 {prefix}cp_en {prefix}iref_cp "
        f"{prefix}pump_out {prefix}rate cp",
        f"Vrate_{prefix} {prefix}rate 0 0",
        "* zero-volt source as an ammeter: the pump's output current into VCTL",
        f"Vprobe_{prefix} {prefix}pump_out {prefix}vctl 0",
        f"Xlpf_{prefix} vdd 0 {prefix}vctl {prefix}preset_en {prefix}preset_sel lpf",
        "* wire loads as in the top level",
        f"Cw_{prefix}vctl {prefix}vctl 0 15f",
        f"Cw_{prefix}ref {prefix}ref 0 8f",
        f"Cw_{prefix}fb {prefix}fb 0 8f",
        f"Cw_{prefix}up {prefix}up 0 4f",
        f"Cw_{prefix}upb {prefix}upb 0 4f",
        f"Cw_{prefix}dn {prefix}dn 0 4f",
        f"Cw_{prefix}dnb {prefix}dnb 0 4f",
    ]
    if vctl_load is not None:
        lines += ["* oscillator's VCTL capacitance at 125 MHz, from run spur_tuning",
                  f"Cosc_{prefix} {prefix}vctl 0 {vctl_load:.4e}"]
    return lines


def loop_start(prefix, vctl):
    return (f"v({prefix}vctl)={vctl:.5f} v(x{'lpf_' + prefix}.czero)={vctl:.5f} "
            f"v(xpfd_{prefix}.up_q)=0 v(xpfd_{prefix}.dn_q)=0")


def fb_pulse(vdd, delay, shift=0.0, period=REF_PERIOD):
    return (f"[ {vdd:.4f} 0 {FIRST_EDGE + shift + delay:.5e} {FB_EDGE:.3e} {FB_EDGE:.3e} "
            f"{period / 2 - FB_EDGE:.4e} {period:.4e} ]")


def ref_pulse(vdd, shift, period):
    return (f"[ 0 {vdd:.4f} {FIRST_EDGE + shift:.5e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{period / 2 - REF_EDGE:.4e} {period:.4e} ]")


def cycle_figures(wave, vdd, first, cycles, prefix, period=REF_PERIOD):
    """FB-minus-REF pin offset, the pump's mean output current, tone and ripple."""
    time = wave["time"]
    ref = measure.crossings(time, wave[prefix + "ref"], vdd / 2)
    fb = measure.crossings(time, wave[prefix + "fb"], vdd / 2)
    _, spacing = measure.edge_spacing(ref, fb, period)
    if ref.size < first + cycles or spacing.size < first + cycles:
        raise BenchError(f"{ref.size} REF edges, {first + cycles} needed")
    # cycles centred on the REF edges, so that no pump pulse straddles the window;
    # a hair over whole periods, so that rounding never drops the last one
    start = ref[first] - period / 2
    stop = start + cycles * period * (1 + 1e-6)
    low, high = measure.value_range(time, wave[prefix + "vctl"], stop - period, stop)
    return {
        "offset": float(spacing[first + cycles - 1]),
        "current": measure.mean_over(time, wave[prefix + "pump"], start, stop),
        "tone": measure.tone_amplitude(time, wave[prefix + "vctl"], 1.0 / period, start, stop),
        "ripple": high - low,
    }


def search_deck(corner, codes, index):
    """One end of the lock span with the oscillator's VCTL capacitance."""
    vdd = corner["vdd"]
    prefix = f"e{index}_"
    body = [f"Vdd vdd 0 {vdd:.4f}"]
    body += loop_lines(vdd, prefix, codes["trim"], codes["capacitance"][index])
    body += [".ic " + loop_start(prefix, codes["ends"][index]), CHARGE_OPTIONS, ""]
    return "\n".join(body)


def search(corner, codes, index):
    """FB delay at zero net pump charge a cycle (no VCTL drift) at one end.

    The bracket's two charges have opposite signs, and it is cut at the
    chord's zero (false position, with the Illinois halving so that both sides
    close). The charge is nearly linear in the delay, so a few runs do. Each
    end has its own process, because two circuits in one run share time steps
    and move each other's charge by about 1 fC.
    """
    vdd = corner["vdd"]
    prefix = f"e{index}_"
    names = ["ref", "fb", "vctl", "pump"]
    vectors = f"v({prefix}ref) v({prefix}fb) v({prefix}vctl) i(vprobe_{prefix})"
    stop = FIRST_EDGE + (SEARCH_CYCLES - 0.5) * REF_PERIOD + RUN_TAIL
    session = spice.Session(f"spur_search{index}", search_deck(corner, codes, index), corner)
    runs = []

    def evaluate(delay):
        name = f"spur_search{index}_{len(runs) + 1}"
        cpu = session.call([f"alter @vfb_{prefix}[pulse] = {fb_pulse(vdd, delay)}",
                            f"tran 1p {stop:.4e} 0 {TMAX_EDGE:.4e}",
                            f"wrdata {name}.txt {vectors}", "destroy all", "reset"], name)
        wave = measure.read_wrdata(os.path.join(corner["dir"], f"{name}.txt"), names)
        figures = cycle_figures(wave, vdd, SEARCH_CYCLES - 1, 1, "")
        runs.append((name, delay, figures["current"], cpu))
        return figures

    try:
        # an early FB lengthens DN, the pump sources and VCTL rises; the
        # bracket widens once if the charge keeps its sign
        for limit in SEARCH_LIMITS:
            low, high = -limit, limit
            charge_low, charge_high = evaluate(low)["current"], evaluate(high)["current"]
            if charge_low > 0 > charge_high:
                break
        else:
            raise BenchError(
                f"pump charge at end {index} does not change sign over FB delays of "
                f"+-{limit * 1e12:.0f} ps: {charge_low * REF_PERIOD * 1e15:.2f} and "
                f"{charge_high * REF_PERIOD * 1e15:.2f} fC a cycle")
        kept, delay, final = 0, None, None
        for _ in range(SEARCH_STEPS):
            if high - low < SEARCH_TOLERANCE:
                break
            middle = high - charge_high * (high - low) / (charge_high - charge_low)
            final = evaluate(middle)
            charge = final["current"]
            if abs(charge) * REF_PERIOD < SEARCH_ROUGH:
                delay = middle
                break
            if charge > 0:
                low, charge_low = middle, charge
                kept = kept + 1 if kept > 0 else 1
                if kept > 1:
                    charge_high /= 2
            else:
                high, charge_high = middle, charge
                kept = kept - 1 if kept < 0 else -1
                if kept < -1:
                    charge_low /= 2
        if delay is None:
            delay = high - charge_high * (high - low) / (charge_high - charge_low)
            final = evaluate(delay)
    finally:
        session.close()
    # charge per second of delay for the tone run, from the run nearest the zero
    # and the nearest one at least SLOPE_SPAN away
    near = sorted(runs, key=lambda run: abs(run[1] - delay))
    apart = [run for run in near if abs(run[1] - near[0][1]) >= SLOPE_SPAN]
    if not apart:
        raise BenchError(f"end {index}: no search run {SLOPE_SPAN * 1e12:.0f} ps from the zero")
    slope = (near[0][2] - apart[0][2]) / (near[0][1] - apart[0][1])
    return delay, slope, final, runs, session.cpu_total, high - low


def tone_deck(corner, codes, index):
    """One end of the span with the oscillator itself on VCTL."""
    vdd = corner["vdd"]
    body = [f"Vdd vdd 0 {vdd:.4f}"]
    band_nets = []
    for bit in (3, 2, 1, 0):
        level = ((codes["band"] >> bit) & 1) * vdd
        body.append(f"Vband{bit} band{bit} 0 {level:.4f}")
        band_nets.append(f"band{bit}")
    body += loop_lines(vdd, "t_", codes["trim"], None, oscillator=True)
    body += tank_lines("o_", "t_vctl", " ".join(band_nets), "t_ib_vco")
    start = oscillator_start("o_", divider=False)
    body += [f".ic {loop_start('t_', codes['ends'][index])} {start}",
             CHARGE_OPTIONS, ""]
    return "\n".join(body)


def tone(corner, codes, index, delay, slope):
    """Tone runs as in lock, at several oscillator phases, from the searched delay.

    The oscillator's 8 GHz ripple on VCTL charges the pump's own output
    capacitance and meets its switching edges. In lock the ripple repeats
    every REF cycle, so that charge cancels over a cycle and the edges meet
    the ripple at one phase, which the divider's delay sets. A first run
    finds the oscillator's free-running rate, and REF and FB then run at a
    32nd of it. With 8 ns cycles the ripple slid under the window instead,
    and one cycle's net charge at one FB delay ranged from -0.03 to 8.19 fC
    at tt. REF and FB move together across one ripple period in TONE_PHASES
    runs. A second run at each phase takes the delay that the search's slope
    gives for its zero, so that its tone is that of a lock at this phase.
    Each phase's zero is its offset moved along the slope, and the static
    phase is the worst of them, because this bench cannot know the phase of
    the lock.
    """
    vdd = corner["vdd"]
    name = f"spur_tone{index}"
    session = spice.Session(name, tone_deck(corner, codes, index), corner)

    def run(label, shift, fb_delay, period):
        stop = FIRST_EDGE + (TONE_CYCLES - 0.5) * period + TONE_TAIL
        session.call([f"alter @vref_t_[pulse] = {ref_pulse(vdd, shift, period)}",
                      f"alter @vfb_t_[pulse] = {fb_pulse(vdd, fb_delay, shift, period)}",
                      f"tran 1p {stop:.4e} 0 {TMAX_OSCILLATOR:.4e}",
                      f"wrdata {label}.txt v(t_ref) v(t_fb) v(t_vctl) i(vprobe_t_) "
                      "v(o_outp,o_outn)",
                      "destroy all", "reset"], label)
        return measure.read_wrdata(os.path.join(corner["dir"], f"{label}.txt"),
                                   ["ref", "fb", "vctl", "pump", "tank"])

    steps = []
    try:
        probe = run(f"{name}_rate", 0.0, delay, REF_PERIOD)
        rate = measure.frequency(probe["time"], probe["tank"], 0.0, TANK_CYCLES)
        period = RATIO / rate
        phase_step = 1.0 / (2 * rate * TONE_PHASES)

        delays = [delay] * TONE_PHASES
        for step in range(TONE_STEPS):
            figures = []
            for phase in range(TONE_PHASES):
                wave = run(f"{name}_{step + 1}_{phase + 1}", phase * phase_step, delays[phase],
                           period)
                figures.append(cycle_figures(wave, vdd, TONE_CYCLES - 1, 1, "", period))
            zero = measure.phase_zero([figure["offset"] for figure in figures],
                                      [figure["current"] for figure in figures], slope)
            steps.append((list(delays), zero, figures))
            if all(abs(figure["current"]) * period < SEARCH_ROUGH for figure in figures):
                break
            delays = [tried - figure["current"] / slope
                      for tried, figure in zip(delays, figures)]
    finally:
        session.close()
    return {"steps": steps, "rate": rate, "period": period, "phase_step": phase_step,
            "cpu": session.cpu_total}


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        corner = spice.corner()
    except spice.SpiceError as error:
        print(f"spur bench: environment incomplete: {error}", file=sys.stderr)
        return 2
    vdd = corner["vdd"]

    try:
        codes = calibrate(corner)
        print(f"run spur_vco: {codes['points']} oscillator points with coil and divider, "
              f"VCTL from a source ({netlist.label()}), trap, "
              f"TMAX {TMAX_OSCILLATOR * 1e12:.1f} ps, {OSCILLATOR_RUN * 1e9:.0f} ns a point")
        print(f"band = {codes['band']}")
        print(f"trim = {codes['trim']}")
        print(f"delta_count = {codes['delta_count']}")
        for index, end in enumerate(codes["ends"]):
            print(f"vctl_end{index}_v = {end:.4f}")
            print(f"kvco_end{index}_mhz_per_v = {codes['kvco'][index] / 1e6:.2f}")
            print(f"vctl_cap_end{index}_ff = {codes['capacitance'][index] * 1e15:.1f}")
        print(f"cpu_spur_vco_s = {codes['cpu']:.1f}")
        sys.stdout.flush()

        spurs, means, offsets, ripples, cpu_total = [], [], [], [], codes["cpu"]
        for index in range(len(codes["ends"])):
            delay, slope, final, runs, cpu_search, width = search(corner, codes, index)
            print(f"run spur_search{index}: end {index}, PFD, pump, filter and bias on transistors "
                  "(schematic, wire loads), the oscillator's VCTL capacitance from run spur_vco, "
                  f"REF through {REF_SOURCE_OHM} ohm, FB from an inverter, trap, "
                  f"TMAX {TMAX_EDGE * 1e12:.0f} ps, reltol 1e-4, {len(runs)} runs of "
                  f"{SEARCH_CYCLES} REF edges (the cycle around the last measured), until the "
                  f"net charge is under {SEARCH_ROUGH * 1e15:.2f} fC a cycle or the bracket "
                  f"under {SEARCH_TOLERANCE * 1e12:.1f} ps (left {width * 1e12:.2f} ps)")
            for name, tried, current, cpu in runs:
                print(f"  {name}: fb delay {tried * 1e12:.2f} ps, net charge "
                      f"{current * REF_PERIOD * 1e15:.3f} fC a cycle, {cpu:.1f} s")
            print(f"ripple_pp_end{index}_mv = {final['ripple'] * 1e3:.2f}")
            print(f"cpu_spur_search{index}_s = {cpu_search:.1f}")
            sys.stdout.flush()

            found = tone(corner, codes, index, delay, slope)
            steps, cpu_tone, period = found["steps"], found["cpu"], found["period"]
            print(f"run spur_tone{index}: end {index} with the oscillator and coil on VCTL, fed by "
                  f"the same bias block as the pump ({netlist.label()}), trap, "
                  f"TMAX {TMAX_OSCILLATOR * 1e12:.1f} ps, reltol 1e-4, {TONE_CYCLES} REF edges, "
                  f"the cycle around the last measured; REF and FB at {RATIO} periods of the "
                  f"oscillator's free-running {found['rate'] / 1e9:.4f} GHz "
                  f"({period * 1e9:.4f} ns), {TONE_PHASES} runs a step moved together by "
                  f"{found['phase_step'] * 1e12:.2f} ps across one period of its ripple on VCTL; "
                  f"first at the delay of run spur_search{index}, then each phase at its own "
                  "zero by the search's slope")
            for step, (tried, zero, figures) in enumerate(steps):
                for phase, (delay_tried, figure) in enumerate(zip(tried, figures)):
                    print(f"  spur_tone{index}_{step + 1}_{phase + 1}: fb delay "
                          f"{delay_tried * 1e12:.2f} ps, net charge "
                          f"{figure['current'] * period * 1e15:.3f} fC a cycle, "
                          f"tone {figure['tone'] * 1e3:.4f} mV")
            _, zero, figures = steps[-1]
            tone_worst = max(figure["tone"] for figure in figures)
            spur = measure.spur_dbc(tone_worst, codes["kvco"][index], F_REF)
            worst = max(abs(zero["least"]), abs(zero["greatest"]))
            print(f"static_phase_mean_end{index}_ps = {zero['offset'] * 1e12:.2f}")
            print(f"static_phase_least_end{index}_ps = {zero['least'] * 1e12:.2f}")
            print(f"static_phase_greatest_end{index}_ps = {zero['greatest'] * 1e12:.2f}")
            print(f"static_phase_end{index}_ps = {worst * 1e12:.2f}")
            print(f"tone_end{index}_mv = {tone_worst * 1e3:.4f}")
            print(f"charge_end{index}_fc = {zero['charge'] * period * 1e15:.3f}")
            print(f"spur_end{index}_dbc = {spur:.2f}")
            print(f"cpu_spur_tone{index}_s = {cpu_tone:.1f}")
            sys.stdout.flush()
            spurs.append(spur)
            means.append(zero["offset"])
            offsets.append(worst)
            ripples.append(final["ripple"])
            cpu_total += cpu_search + cpu_tone

        print(f"spur_dbc = {max(spurs):.2f}")
        print(f"static_phase_mean_ps = {max(abs(value) for value in means) * 1e12:.2f}")
        print(f"static_phase_ps = {max(offsets) * 1e12:.2f}")
        print(f"ripple_pp_mv = {max(ripples) * 1e3:.2f}")
        print(f"cpu_spur_s = {cpu_total:.1f}")
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        sys.stdout.flush()
        print(f"spur bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
