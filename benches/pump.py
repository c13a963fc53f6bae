#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pump.py    pump currents, compliance, PFD reset and detector gain
# ------------------------------------------------------------------------------
"""Pump characterisation for the model's parameter file.

characterise(corner, folder) runs ngspice for the currents, compliance and
reset pulse, detector() measures the gain and the offset at
zero net charge into a held VCTL or into a given load, and zero_offset()
measures that offset alone at another VCTL. Each takes the pump's RATE pin,
0 for the 125 MHz mode and 1 for the 100 MHz mode, and each has a *_modes()
form that measures both modes in one ngspice session. Run as a script with a
corner name it prints the entry with the detector into VCTL held at VDD/2 as
JSON.
"""

import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir))

TRIM_CODES = 16
REF_PERIOD = 8e-9
REF_EDGE = 100e-12
FB_EDGE = 30e-12
TMAX_EDGE = REF_PERIOD / 200
PFD_RUN = 2 * REF_PERIOD

# VCTL sweep in hundredths of VDD; the middle point is 0.5*VDD
SWEEP_LOW = 10
SWEEP_HIGH = 90
SWEEP_MIDDLE = 50 - SWEEP_LOW

# The compliance ends where either current has left its mid-VCTL value by 5 %,
# the point where the model stops the pump.
COMPLIANCE_TOLERANCE = 0.05
COMPLIANCE_CODES = (0, 15)

# Detector: net pump charge of one cycle against the FB-minus-REF pin offset,
# FB moved by DETECTOR_DELAYS from the coincident source edges (pin offsets
# about 21 ps later, from -64 to +96 ps, astride the zero-charge point at
# every corner, with and without a load). Each run measures the first cycle
# from an idle detector, so a filter load starts where the loop rests. The
# points are 40 ps apart because the charge scatters by about 0.1 fC from run
# to run even at reltol 1e-4. TMAX 10 ps reads the gain within 1 % of 2 ps; at
# one two-hundredth of the cycle (40 ps) it reads 5 % high.
GAIN_TRIM = 10
DETECTOR_DELAYS = (-85e-12, -45e-12, -5e-12, 35e-12, 75e-12)
# Away from the lock VCTL the zero moves by tens of ps (to below -56 ps at the
# span's top at ss), so three of the same delays come first, and a zero
# outside them is placed by their end slope and bracketed by two more delays
# ZERO_SPREAD either side.
ZERO_DELAYS = DETECTOR_DELAYS[::2]
ZERO_SPREAD = 20e-12
GAIN_TMAX = 10e-12
GAIN_FIRST = REF_PERIOD / 2
GAIN_RUN = GAIN_FIRST + REF_PERIOD / 2 + 0.4e-9

# PFD input to the pump's switch gate, REF through UP to the sink switch and FB
# through DN to the source switch, read in the detector's own runs
SWITCH_GATES = ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xpump.sink_on)", "v(xpump.source_onb)"]
SWITCH_FROM = GAIN_FIRST - REF_PERIOD / 8

# RATE high runs and files carry the tag. A session over both modes alters the
# RATE source between them and takes the RATE-low run's name.
RATES = (0, 1)
RATE_TAGS = {0: "", 1: "_ref100"}


class PumpError(RuntimeError):
    pass


def mode_tag(rate):
    if rate not in RATE_TAGS:
        raise PumpError(f"RATE {rate!r}: 0 or 1 needed")
    return RATE_TAGS[rate]


def session_name(name, rates):
    """Run name of a session over the given modes, checked."""
    tags = [mode_tag(rate) for rate in rates]
    if not tags or len(set(rates)) != len(rates):
        raise PumpError(f"modes {rates!r}: each of 0 and 1 at most once needed")
    return name if 0 in rates else name + tags[0]


# ==============================================================================
# Deck
# ==============================================================================

def trim_decoder(vdd, code=0):
    """TRIM bits decoded from one code source, so that a single sweep takes every code."""
    lines = [f"Vcode code 0 {code}"]
    for bit in range(4):
        scaled = f"((v(code)+0.25)/{2 ** bit})"
        lines.append(f"Btrim{bit} trim{bit}_drive 0 V={vdd:.4f}*(floor({scaled})"
                     f"-2*floor({scaled}/2))")
        lines.append(f"Rtrim{bit} trim{bit}_drive trim{bit} 100")
    return lines


def deck(vdd, rates=(0,)):
    """Pump with static UP and DN, VCTL from a source, for the DC sweeps in each mode."""
    lines = [f"Vdd vdd 0 {vdd:.4f}", f"Vrate rate 0 {rates[0] * vdd:.4f}"]

    # held pump, VCTL from a source
    lines += [
        "Vpd pd 0 0",
        "Xbias vdd 0 pd ib_vco ib_div iref_cp bias",
        "* unused bias outputs parked at a diode-like level",
    ]
    for net in ("ib_vco", "ib_div"):
        lines.append(f"Vpark_{net} {net} 0 0.7")
    levels = {"up": 0, "upb": 1, "dn": 0, "dnb": 1, "cp_en": 1}
    for net, level in levels.items():
        lines.append(f"V{net} {net}_drive 0 {level * vdd:.4f}")
        lines.append(f"R{net} {net}_drive {net} 100")

    lines += trim_decoder(vdd)
    lines += [
        "Xpump vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 cp_en iref_cp vctl rate cp",
        f"Vhold vctl 0 {vdd / 2:.4f}",
    ]

    # every code each way at 0.5*VDD, then at the compliance codes a sweep from
    # 0.1 to 0.9 of VDD in hundredths
    low, high, step = SWEEP_LOW * vdd / 100, SWEEP_HIGH * vdd / 100, vdd / 100
    control = [".control", "set wr_singlescale"]
    for rate in rates:
        tag = mode_tag(rate)
        control.append(f"alter vrate dc={rate * vdd:.4f}")
        for way, (up, dn) in (("up", (1, 0)), ("down", (0, 1))):
            # sink current positive with UP, source current positive with DN
            sign = "-" if way == "up" else ""
            control += [
                f"alter vup dc={up * vdd:.4f}", f"alter vupb dc={(1 - up) * vdd:.4f}",
                f"alter vdn dc={dn * vdd:.4f}", f"alter vdnb dc={(1 - dn) * vdd:.4f}",
                f"alter vhold dc={vdd / 2:.5f}",
                f"dc vcode 0 {TRIM_CODES - 1} 1",
                f"let current = {sign}i(vhold)",
                f"wrdata pump_{way}{tag}.txt current",
                "destroy all",
            ]
            for code in COMPLIANCE_CODES:
                control += [
                    f"alter vcode dc={code}",
                    f"dc vhold {low:.5f} {high:.5f} {step:.5f}",
                    f"let current = {sign}i(vhold)",
                    f"let middle = current[{SWEEP_MIDDLE}]",
                    f"let inside = abs(current/middle - 1) le {COMPLIANCE_TOLERANCE}",
                    f"wrdata pump_{way}_{code}{tag}.txt current inside",
                    "destroy all",
                ]
    control += [".endc", ""]
    return "\n".join(lines + control)


def pfd_deck(vdd, rates=(0,)):
    """PFD with coincident REF and FB, loaded by a pump at the last DC sweep's TRIM,
    one transient for each mode."""
    lines = [
        f"Vdd vdd 0 {vdd:.4f}",
        f"Vrate rate 0 {rates[0] * vdd:.4f}",
        "Vpd_load pd_load 0 0",
        "Xbias_load vdd 0 pd_load lb_vco lb_div iref_load bias",
    ]
    for net in ("lb_vco", "lb_div"):
        lines.append(f"Vpark_{net} {net} 0 0.7")
    lines += trim_decoder(vdd, COMPLIANCE_CODES[-1])
    lines += [f"Vcp_en cp_en_drive 0 {vdd:.4f}", "Rcp_en cp_en_drive cp_en 100"]
    first = 2e-9
    lines += [
        f"Vref ref_drive 0 pulse(0 {vdd:.4f} {first:.3e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})",
        "Rref ref_drive ref 50",
        "* feedback from an inverter the size of the divider's output stage",
        f"Vfb fb_drive 0 pulse({vdd:.4f} 0 {first:.3e} {FB_EDGE:.3e} {FB_EDGE:.3e} "
        f"{REF_PERIOD / 2 - FB_EDGE:.4e} {REF_PERIOD:.4e})",
        "Rfb fb_drive fb_in 50",
        "Xfbn fb fb_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 "
        "pd=2.26 ps=2.26",
        "Xfbp fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 "
        "pd=3.58 ps=3.58",
        "Xpfd vdd 0 ref fb pfd_up pfd_upb pfd_dn pfd_dnb pfd",
        "Xpump_load vdd 0 pfd_up pfd_upb pfd_dn pfd_dnb trim3 trim2 trim1 trim0 cp_en "
        "iref_load vctl_load rate cp",
        f"Vhold_load vctl_load 0 {vdd / 2:.4f}",
        "* wire loads as in the top level",
        "Cw_ref ref 0 8f",
        "Cw_fb fb 0 8f",
        "Cw_up pfd_up 0 4f",
        "Cw_upb pfd_upb 0 4f",
        "Cw_dn pfd_dn 0 4f",
        "Cw_dnb pfd_dnb 0 4f",
        ".ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0",
    ]

    control = [".control", "set wr_singlescale"]
    for rate in rates:
        control += [
            f"alter vrate dc={rate * vdd:.4f}",
            f"tran 1p {PFD_RUN + 2e-9:.4e} 0 {TMAX_EDGE:.4e}",
            f"wrdata pump_pfd{mode_tag(rate)}.txt v(pfd_up) v(pfd_dn)",
            "destroy all",
        ]
    control += [".endc", ""]
    return "\n".join(lines + control)


def gain_deck(vdd, trim, vctl, delays, load=None, name="pump_gain", gates=False, rates=(0,)):
    """PFD driving the pump, one transient for each FB delay in each mode.

    Without a load VCTL is held by a source. A load is a list of lines that
    hangs the filter on node `filter`, whose charge is then taken through a
    zero-volt source in series with the pump's output. With gates, each
    transient also writes the PFD outputs and the pump's switch gates.
    """
    lines = [
        f"Vdd vdd 0 {vdd:.4f}",
        f"Vrate rate 0 {rates[0] * vdd:.4f}",
        "Vpd pd 0 0",
        "Xbias vdd 0 pd ib_vco ib_div iref_cp bias",
        "* unused bias outputs parked at a diode-like level",
        "Vpark_ib_vco ib_vco 0 0.7",
        "Vpark_ib_div ib_div 0 0.7",
    ]
    levels = {f"trim{bit}": (trim >> bit) & 1 for bit in range(4)}
    levels["cp_en"] = 1
    for net, level in levels.items():
        lines.append(f"V{net} {net}_drive 0 {level * vdd:.4f}")
        lines.append(f"R{net} {net}_drive {net} 100")
    lines += [
        f"Vref ref_drive 0 pulse(0 {vdd:.4f} {GAIN_FIRST:.3e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{REF_PERIOD / 2 - REF_EDGE:.4e} {REF_PERIOD:.4e})",
        "Rref ref_drive ref 50",
        "* feedback from an inverter the size of the divider's output stage",
        f"Vfb fb_drive 0 pulse({vdd:.4f} 0 {GAIN_FIRST:.3e} {FB_EDGE:.3e} {FB_EDGE:.3e} "
        f"{REF_PERIOD / 2 - FB_EDGE:.4e} {REF_PERIOD:.4e})",
        "Rfb fb_drive fb_in 50",
        "Xfbn fb fb_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 "
        "pd=2.26 ps=2.26",
        "Xfbp fb fb_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 "
        "pd=3.58 ps=3.58",
        "Xpfd vdd 0 ref fb up upb dn dnb pfd",
        "Xpump vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 cp_en iref_cp vctl rate cp",
    ]
    if load is None:
        lines += ["* VCTL held; the source's current is the pump's output",
                  f"Vhold vctl 0 {vctl:.5f}"]
    else:
        lines += ["Vhold vctl filter 0", *load]
    lines += [
        "* wire loads as in the top level",
        "Cw_ref ref 0 8f",
        "Cw_fb fb 0 8f",
        "Cw_up up 0 4f",
        "Cw_upb upb 0 4f",
        "Cw_dn dn 0 4f",
        "Cw_dnb dnb 0 4f",
        ".ic v(xpfd.up_q)=0 v(xpfd.dn_q)=0",
        ".options reltol=1e-4",
    ]
    control = [".control", "set wr_singlescale"]
    for rate in rates:
        tagged = name + mode_tag(rate)
        control.append(f"alter vrate dc={rate * vdd:.4f}")
        for index, delay in enumerate(delays):
            control += [
                f"alter @vfb[pulse] = [ {vdd:.4f} 0 {GAIN_FIRST + delay:.5e} {FB_EDGE:.3e} "
                f"{FB_EDGE:.3e} {REF_PERIOD / 2 - FB_EDGE:.4e} {REF_PERIOD:.4e} ]",
                f"tran 1p {GAIN_RUN:.4e} 0 {GAIN_TMAX:.4e}",
                f"wrdata {tagged}_{index}.txt v(ref) v(fb) i(vhold)",
            ]
            if gates:
                control.append(f"wrdata {tagged}_gates_{index}.txt " + " ".join(SWITCH_GATES))
            control.append("destroy all")
    control += [".endc", ""]
    return "\n".join(lines + control)


def gain_points(folder, vdd, count, name="pump_gain"):
    """FB-minus-REF pin offset and net charge into VCTL of the cycle around the first REF edge."""
    points = []
    for index in range(count):
        wave = measure.read_wrdata(os.path.join(folder, f"{name}_{index}.txt"),
                                   ["ref", "fb", "current"])
        ref = measure.crossings(wave["time"], wave["ref"], vdd / 2)
        fb = measure.crossings(wave["time"], wave["fb"], vdd / 2)
        _, spacing = measure.edge_spacing(ref, fb, REF_PERIOD)
        if ref.size < 1 or spacing.size < 1:
            raise PumpError(f"no REF edge with its FB edge in {name}_{index}.txt")
        # the cycle is centred on the REF edge, so no pump pulse straddles it
        start = ref[0] - REF_PERIOD / 2
        current = measure.mean_over(wave["time"], wave["current"], start, start + REF_PERIOD)
        points.append((float(spacing[0]), current * REF_PERIOD))
    return points


def switch_delays(folder, vdd, count, name="pump_gain", rate=0):
    """PFD input to switch gate over the runs of a detector deck written with gates.

    Each run holds one REF and one FB edge, so the runs are laid end to end a
    microsecond apart and every stage delay is the median over the runs.
    """
    name += mode_tag(rate)
    lists = {gate: [] for gate in ("ref", "fb", "up", "dn", "sink", "source")}
    for index in range(count):
        wave = measure.read_wrdata(os.path.join(folder, f"{name}_gates_{index}.txt"),
                                   ["ref", "fb", "up", "dn", "sink", "source"])
        for gate in lists:
            edges = measure.crossings(wave["time"], wave[gate], vdd / 2, gate != "source")
            lists[gate].append(edges[edges > SWITCH_FROM] + index * 1e-6)
    edges = {gate: np.concatenate(found) for gate, found in lists.items()}
    if edges["ref"].size != count or edges["fb"].size != count:
        raise PumpError(f"run {name}: {edges['ref'].size} REF and {edges['fb'].size} FB edges "
                        f"in {count} transients")
    up, up_each = measure.chain_delay([edges["ref"], edges["up"], edges["sink"]])
    down, down_each = measure.chain_delay([edges["fb"], edges["dn"], edges["source"]])
    return {"pump_delay_s": (up + down) / 2, "up_s": up, "down_s": down,
            "pfd_up_s": float(up_each[0]), "pfd_down_s": float(down_each[0])}


def charge_runs(corner, folder, name, trim, vctl, delays, load, gates=False, rates=(0,)):
    """Pin offsets, charges and pin-minus-source shifts of the detector deck in
    each mode, by rising offset, from one session, and the CPU seconds of it."""
    vdd = corner["vdd"]
    run = session_name(name, rates)
    _, cpu = spice.run(run, gain_deck(vdd, trim, vctl, delays, load, name, gates, rates),
                       corner, folder, "detector of PFD and pump")
    found = {}
    for rate in rates:
        points = sorted((offset, charge, offset - delay) for (offset, charge), delay
                        in zip(gain_points(folder, vdd, len(delays), name + mode_tag(rate)),
                               delays))
        found[rate] = ([point[0] for point in points], [point[1] for point in points],
                       [point[2] for point in points])
    return found, cpu


def charge_points(corner, folder, name, trim, vctl, delays, load, gates=False, rate=0):
    """Pin offsets, charges and pin-minus-source shifts of one run of the detector
    deck, by rising offset, and the CPU seconds of the run."""
    found, cpu = charge_runs(corner, folder, name, trim, vctl, delays, load, gates, (rate,))
    return (*found[rate], cpu)


def charge_crossing(run, offsets, charges, vctl):
    zero = measure.crossings(offsets, charges, 0.0, rising=False)
    if zero.size != 1:
        raise PumpError(f"run {run}: the detector's charge crosses zero {zero.size} times from "
                        f"{offsets[0] * 1e12:.0f} to {offsets[-1] * 1e12:.0f} ps at VCTL "
                        f"{vctl:.4f} V")
    return float(zero[0])


def charge_zero(corner, folder, name, trim, vctl, delays, load, gates=False, rate=0):
    """Charge against pin offset from one run of the detector deck, and its zero.

    Returns the offsets, the charges and the offset of zero charge (positive
    with FB late), and the CPU seconds of the run.
    """
    offsets, charges, _, cpu = charge_points(corner, folder, name, trim, vctl, delays, load,
                                             gates, rate)
    return offsets, charges, charge_crossing(name + mode_tag(rate), offsets, charges, vctl), cpu


def detector_modes(corner, folder, trim, vctl, amps, load=None, gates=False, rates=RATES):
    """Gain and zero-charge offset of the detector in each mode from one session.

    amps maps each mode to its "up" and "down" currents by TRIM. Returns a
    mode's (gain, zero) by mode and the CPU seconds of run pump_gain, or of
    pump_gain_ref100 for the 100 MHz mode alone.
    """
    found, cpu = charge_runs(corner, folder, "pump_gain", trim, vctl, DETECTOR_DELAYS, load,
                             gates, rates)
    result = {}
    for rate, (offsets, charges, _) in found.items():
        zero = charge_crossing("pump_gain" + mode_tag(rate), offsets, charges, vctl)
        slope = measure.tangent(offsets, charges, zero)
        pump_amp = (amps[rate]["up"][trim] + amps[rate]["down"][trim]) / 2
        result[rate] = (-slope / pump_amp, zero)
    return result, cpu


def detector(corner, folder, trim, vctl, amps, load=None, gates=False, rate=0):
    """Gain and offset of the detector's zero charge at one TRIM and VCTL.

    The charge falls as FB comes later (UP sinks from VCTL), hence the sign of
    the gain, which is the slope over the one-sided pump current. Returns the
    gain, the zero-charge offset and the CPU seconds of run pump_gain; with
    gates, switch_delays() then reads the run's switch gates.
    """
    result, cpu = detector_modes(corner, folder, trim, vctl, {rate: amps}, load, gates, (rate,))
    gain, zero = result[rate]
    return gain, zero, cpu


def zero_near(corner, folder, name, trim, vctl, load, rate, offsets, charges, shifts):
    """Zero placed by the end slope of three delays that miss it and bracketed
    by run NAME_near; the zero and the CPU seconds of that run."""
    # the charge falls as FB comes later, so a negative charge puts the zero earlier
    end = 0 if charges[0] < 0 else -1
    slope = measure.tangent(offsets, charges, offsets[end])
    estimate = offsets[end] - charges[end] / slope
    source = estimate - shifts[end]
    near = f"{name}_near"
    offsets, charges, _, cpu = charge_points(
        corner, folder, near, trim, vctl, [source - ZERO_SPREAD, source + ZERO_SPREAD], load,
        rate=rate)
    zero = measure.crossings(offsets, charges, 0.0, rising=False)
    if zero.size != 1:
        raise PumpError(f"run {near}{mode_tag(rate)}: the detector's charge crosses zero "
                        f"{zero.size} times from {offsets[0] * 1e12:.0f} to "
                        f"{offsets[-1] * 1e12:.0f} ps at VCTL {vctl:.4f} V, about "
                        f"{estimate * 1e12:.0f} ps by run {name}")
    return float(zero[0]), cpu


def zero_offset_modes(corner, folder, name, trim, vctl, load=None, rates=RATES):
    """Offset of the detector's zero charge at one TRIM and VCTL in each mode.

    The three delays of both modes share run NAME; a mode whose zero lies
    outside them gets run NAME_near (tagged for the 100 MHz mode) of its own.
    Returns the zero by mode and the CPU seconds by run.
    """
    found, cpu = charge_runs(corner, folder, name, trim, vctl, ZERO_DELAYS, load,
                             rates=rates)
    zeros, runs = {}, {session_name(name, rates): cpu}
    for rate, (offsets, charges, shifts) in found.items():
        zero = measure.crossings(offsets, charges, 0.0, rising=False)
        if zero.size > 1:
            raise PumpError(f"run {name}{mode_tag(rate)}: the detector's charge crosses zero "
                            f"{zero.size} times at VCTL {vctl:.4f} V")
        if zero.size == 1:
            zeros[rate] = float(zero[0])
            continue
        zeros[rate], runs[f"{name}_near{mode_tag(rate)}"] = zero_near(
            corner, folder, name, trim, vctl, load, rate, offsets, charges, shifts)
    return zeros, runs


def zero_offset(corner, folder, name, trim, vctl, load=None, rate=0):
    """Offset of the detector's zero charge at one TRIM and VCTL, and the CPU
    seconds of its runs, name and, where three delays miss the zero, name_near.
    """
    zeros, runs = zero_offset_modes(corner, folder, name, trim, vctl, load, (rate,))
    return zeros[rate], sum(runs.values())


# ==============================================================================
# Characterisation
# ==============================================================================

def read_entry(folder, vdd, rate):
    """Currents, compliance and reset pulse of one mode from the files of runs
    pump and pump_pfd."""
    tag = mode_tag(rate)
    amps, floors, ceilings = {}, [], []
    for way in ("up", "down"):
        codes = measure.read_wrdata(os.path.join(folder, f"pump_{way}{tag}.txt"), ["current"])
        if codes["current"].size != TRIM_CODES:
            raise PumpError(f"{codes['current'].size} codes in pump_{way}{tag}.txt, "
                            f"{TRIM_CODES} needed")
        amps[way] = [float(value) for value in codes["current"]]
        for code in COMPLIANCE_CODES:
            sweep = measure.read_wrdata(os.path.join(folder, f"pump_{way}_{code}{tag}.txt"),
                                        ["current", "inside"])
            floor, ceiling = measure.contiguous_window(
                sweep["time"], sweep["inside"].astype(int), vdd / 2)
            floors.append(floor)
            ceilings.append(ceiling)

    pulses = measure.read_wrdata(os.path.join(folder, f"pump_pfd{tag}.txt"), ["up", "dn"])
    widths = []
    for name in ("up", "dn"):
        rises = measure.crossings(pulses["time"], pulses[name], vdd / 2)
        falls = measure.crossings(pulses["time"], pulses[name], vdd / 2, rising=False)
        _, width = measure.edge_spacing(rises, falls, REF_PERIOD)
        if width.size < 2:
            raise PumpError(f"{width.size} {name.upper()} pulses in run pump_pfd{tag}, 2 needed")
        widths.append(float(width[-1]))

    # the later edge's pulse is the one that reset alone ends
    return {"up_amp": amps["up"], "down_amp": amps["down"], "reset_s": min(widths),
            "compliance_v": [max(floors), min(ceilings)]}


def characterise_modes(corner, folder, rates=RATES):
    """The "pump" entry of each mode, from runs `pump` and `pump_pfd` in `folder`
    that hold both modes (`pump_ref100` and `pump_pfd_ref100` for the 100 MHz
    mode alone).

    corner holds "header" and "netlist" (the corner's model cards and a
    netlist with the bias, pfd and cp blocks) and "vdd". Every entry gains the
    CPU seconds of the shared runs ("cpu_s", the same in each mode, which the
    model ignores) and of each run ("cpu_runs_s"). The DC sweeps run without
    the PFD and its pump, which made them take four times the CPU for the same
    currents.
    """
    vdd = corner["vdd"]
    runs = {}
    for name, body, title in (("pump", deck(vdd, rates), "pump characterisation"),
                              ("pump_pfd", pfd_deck(vdd, rates), "PFD reset pulse")):
        run = session_name(name, rates)
        _, runs[run] = spice.run(run, body, corner, folder, title)
    entries = {}
    for rate in rates:
        entries[rate] = read_entry(folder, vdd, rate)
        entries[rate].update({"cpu_s": sum(runs.values()), "cpu_runs_s": dict(runs)})
    return entries


def characterise(corner, folder, rate=0):
    """Currents, compliance and reset pulse of the "pump" entry of one mode, as
    characterise_modes() gives it."""
    return characterise_modes(corner, folder, (rate,))[rate]


# ==============================================================================
# Script
# ==============================================================================

def main():
    if len(sys.argv) not in (2, 3) or sys.argv[2:] not in ([], ["0"], ["1"], ["both"]):
        print("usage: pump.py CORNER [0|1|both]   (header from build/corner/CORNER.spice, "
              "RATE low by default)", file=sys.stderr)
        return 2
    name = sys.argv[1]
    choice = sys.argv[2] if len(sys.argv) == 3 else "0"
    rates = RATES if choice == "both" else (int(choice),)
    folder = os.path.join(ROOT, "build", "run", f"pump_{name}")
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(ROOT, "build", "corner", f"{name}.spice")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        for block in ("bias", "pfd", "cp"):
            handle.write(f".include {ROOT}/spice/{block}.spice\n")
    try:
        with open(header) as handle:
            supply = [line.split("=")[1] for line in handle if line.startswith(".param vdd=")]
        corner = {"header": header, "netlist": netlist, "vdd": float(supply[0])}
        entries = characterise_modes(corner, folder, rates)
        amps = {rate: {"up": entry["up_amp"], "down": entry["down_amp"]}
                for rate, entry in entries.items()}
        detected, cpu_gain = detector_modes(corner, folder, GAIN_TRIM, corner["vdd"] / 2, amps,
                                            rates=rates)
    except (OSError, IndexError, ValueError, PumpError, spice.SpiceError,
            measure.MeasureError) as error:
        print(f"pump characterisation failed: {error}", file=sys.stderr)
        return 1
    for run, seconds in entries[rates[0]]["cpu_runs_s"].items():
        print(f"cpu_{run}_s = {seconds:.1f}")
    print(f"cpu_{session_name('pump_gain', rates)}_s = {cpu_gain:.1f}")
    result = {}
    for rate, entry in entries.items():
        entry["detector_gain"], zero = detected[rate]
        print(f"detector_zero{mode_tag(rate)}_ps = {zero * 1e12:.2f}")
        result["pump" + mode_tag(rate)] = entry
    print(json.dumps({"corner": name, **result}, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
