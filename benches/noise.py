#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py    noise characterisation of the loop's blocks
# ------------------------------------------------------------------------------
"""Noise sources of the PLL at one corner, as the "noise" section of the model's
parameter file.

characterise(corner, codes, rates) runs every deck in the folder
corner["dir"]/noise and returns the section of each mode of the pump's RATE
pin. It reads no earlier result. Every figure that the model derives from it
is an estimate, because ngspice's devices are silent in a transient: the
section holds sensitivities (edge shifts per charge kick, transition times,
drive currents) and .noise densities at bias points.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

F_TARGET     = 4.000e9
REFERENCE_HZ = 125e6
OUTPUT_HZ    = F_TARGET / 2
TMAX         = 1.0 / (50 * F_TARGET)
TMAX_EDGE    = 1.0 / (200 * REFERENCE_HZ)
ROOT         = os.getcwd()

# Impulse sensitivity: KICKS charge kicks into OUTP, one every KICK_SPACING
# cycles, each at a phase k/KICKS after a rising zero crossing of OUTP-OUTN.
# The shift is read on the edges of the last three cycles before the next kick.
START_UP          = 8e-9
KICKS             = 20
KICK_SPACING      = 6
KICK_CHARGE       = 10e-15
KICK_WIDTH        = 5e-12
BIAS_POINTS       = 12
SAMPLE_HALF_WIDTH = 0.5e-12
# the runs are long enough for an oscillator this far below 4 GHz
SLOWEST           = 0.9

# .noise sweeps
SWEEP      = "dec 5 1e3 1e10"
EDGE_SWEEP = "dec 4 1e3 1e10"
# The oscillator's flicker is taken as the excess of the tank nodes' summed
# noise current over its level here, above the flicker of every device.
FLOOR_HZ   = 100e6

# Edge transients. Each chain node's first edge past CHAIN_AFTER is read, and
# the slowest, FB's, falls near 12 ns, so the chain run ends at 16 ns.
CHAIN_RUN   = 16e-9
CHAIN_AFTER = 6e-9
PFD_CYCLES  = 4
REF_EDGE    = 100e-12
SOURCE_OHM  = 50
LOW_SHARE   = 0.2
HIGH_SHARE  = 0.8

UNUSED_BIAS = ("ib_vco", "iref_cp")

# Modes by the pump's RATE pin: reference rate and the tag of the RATE-high
# files. The PFD samples the reference and feedback paths once a reference
# cycle, so their edge rate is the mode's.
MODE_REFERENCE_HZ = {0: REFERENCE_HZ, 1: 100e6}
MODE_TAGS         = {0: "", 1: "_ref100"}
SAMPLED_PATHS     = ("reference", "feedback")


class NoiseError(RuntimeError):
    pass


# ==============================================================================
# ngspice
# ==============================================================================

def spice_run(name, body, corner):
    """Runs one deck in the noise folder and prints its CPU seconds."""
    _, cpu = spice.run(name, body, corner, corner["folder"])
    print(f"cpu_{name}_s = {cpu:.1f}")
    sys.stdout.flush()
    return cpu


def wave(corner, name, vectors):
    return measure.read_wrdata(os.path.join(corner["folder"], name), vectors)


def codes_sources(vdd, band, trim):
    lines = []
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {((band >> bit) & 1) * vdd:.4f}")
        lines.append(f"Vtrim{bit} trim{bit} 0 {((trim >> bit) & 1) * vdd:.4f}")
    return lines


def bias_block(prefix="", parked=UNUSED_BIAS):
    """The bias block with its unused outputs parked at a diode-like level."""
    nets = ["ib_vco", "ib_div", "iref_cp"]
    lines = [f"X{prefix}bias vdd 0 0 " + " ".join(prefix + net for net in nets) + " bias"]
    for net in parked:
        lines.append(f"V{prefix}park_{net} {prefix}{net} 0 0.7")
    return lines


# ==============================================================================
# Oscillator
# ==============================================================================

def oscillator_deck(corner, codes, kicks, stop, output):
    """Oscillator with its divider input as load and VCTL on the filter.

    kicks is a list of start times of triangular charge pulses into OUTP.
    """
    vdd = corner["vdd"]
    body = [f"Vdd vdd 0 {vdd:.4f}"]
    body += bias_block(parked=("iref_cp"))
    body += codes_sources(vdd, codes["band"], codes["trim"])
    body += [
        f"Vvctl vctl_set 0 {codes['vctl']:.5f}",
        "Rvctl vctl_set vctl 10meg",
        "Xlpf vdd 0 vctl 0 0 lpf",
        "Cw_vctl vctl 0 15f",
        "Xvco vdd 0 ct outp outn vctl band3 band2 band1 band0 ib_vco vco",
        "Xcoil outp outn ct 0 coil",
        "Xdiv vdd 0 outp outn ph_i ph_ib ph_q ph_qb d2p d2n ib_div quaddiv",
        "* wire and converter input on every divider output",
    ]
    for net in ("ph_i", "ph_ib", "ph_q", "ph_qb", "d2p", "d2n"):
        body.append(f"Cw_{net} {net} 0 13f")
    body += ["Cw_outp outp 0 12f", "Cw_outn outn 0 12f"]
    if kicks:
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        points = ["0 0"]
        for start in kicks:
            points += [f"{start:.6e} 0", f"{start + KICK_WIDTH / 2:.6e} {peak:.6e}",
                       f"{start + KICK_WIDTH:.6e} 0"]
        body.append("Ikick 0 outp PWL(" + " ".join(points) + ")")
    body += [
        "* start-up: a symmetric netlist holds the balanced states that mismatch breaks",
        ".ic v(outp)=0.75 v(outn)=0.45 v(ph_i)=1.29 v(ph_ib)=1.27",
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 {TMAX:.4e}",
        f"wrdata {output} v(outp) v(outn)",
        ".endc",
        "",
    ]
    return "\n".join(body)


def differential(data):
    return data["outp"] - data["outn"]


def both_edges(time, value):
    rising = measure.crossings(time, value, 0.0)
    falling = measure.crossings(time, value, 0.0, rising=False)
    return sorted(list(rising) + list(falling))


def oscillator_isf(corner, codes):
    """Edge shift of OUTP-OUTN after each charge kick, against an unkicked run."""
    stop = START_UP + ((KICKS + 1) * KICK_SPACING + 4) / (SLOWEST * F_TARGET)
    cpu = spice_run("noise_osc_free", oscillator_deck(corner, codes, [], stop,
                                                      "noise_osc_free.txt"), corner)
    free = wave(corner, "noise_osc_free.txt", ["outp", "outn"])
    time, value = free["time"], differential(free)
    frequency = measure.frequency(time, value, 0.0, 20)
    rising = [edge for edge in measure.crossings(time, value, 0.0) if edge > START_UP]
    needed = (KICKS + 1) * KICK_SPACING + 1
    if len(rising) < needed:
        raise NoiseError(f"{len(rising)} oscillator cycles in run noise_osc_free, "
                         f"{needed} needed")

    # the first KICK_SPACING cycles give the shift that the kicks' breakpoints alone leave
    phases = [index / KICKS for index in range(KICKS)]
    kicks = [rising[(index + 1) * KICK_SPACING] + phase / frequency - KICK_WIDTH / 2
             for index, phase in enumerate(phases)]
    cpu += spice_run("noise_osc_kicked", oscillator_deck(corner, codes, kicks, stop,
                                                         "noise_osc_kicked.txt"), corner)
    kicked = wave(corner, "noise_osc_kicked.txt", ["outp", "outn"])

    # shifts read between the kicks, three and a half cycles after each
    reference = both_edges(time, value)
    shifted = both_edges(kicked["time"], differential(kicked))
    windows = [(START_UP, kicks[0])]
    for index in range(KICKS):
        base = (index + 1) * KICK_SPACING
        windows.append((rising[base + KICK_SPACING - 3], rising[base + KICK_SPACING]
                        - KICK_WIDTH))
    shifts = []
    for start, stop_window in windows:
        inside = [edge for edge in reference if start < edge < stop_window]
        near = [edge for edge in shifted if start - 0.25 / frequency < edge
                < stop_window + 0.25 / frequency]
        shifts.append(measure.edge_shift(inside, near, start))

    # tank node levels across one cycle for the .noise bias points
    base = rising[KICK_SPACING - 1]
    bias = []
    for index in range(BIAS_POINTS):
        at = base + index / (BIAS_POINTS * frequency)
        bias.append((measure.mean_over(time, free["outp"], at - SAMPLE_HALF_WIDTH,
                                       at + SAMPLE_HALF_WIDTH),
                     measure.mean_over(time, free["outn"], at - SAMPLE_HALF_WIDTH,
                                       at + SAMPLE_HALF_WIDTH)))
    return {
        "frequency_hz": frequency, "kick_coulomb": KICK_CHARGE, "kick_phase": phases,
        "baseline_shift_s": shifts[0], "kick_shift_s": shifts[1:],
        "bias_phase": [index / BIAS_POINTS for index in range(BIAS_POINTS)],
    }, bias, cpu


def oscillator_bias_noise(corner, codes, bias):
    """Noise currents into the tank nodes, both held at points of the cycle.

    The first output is the current into OUTP alone. The second is the sum of
    the currents into OUTP and OUTN, which keeps their correlation: the tail
    source feeds both through the coil's centre tap, while the coil's own
    resistance noise, which flows from one held node to the other, cancels.
    """
    vdd = corner["vdd"]
    body = [f"Vdd vdd 0 {vdd:.4f}"]
    body += bias_block(parked=("ib_div", "iref_cp"))
    body += codes_sources(vdd, codes["band"], codes["trim"])
    body += [
        f"Vvctl vctl 0 {codes['vctl']:.5f} ac 1",
        "Xvco vdd 0 ct outp outn vctl band3 band2 band1 band0 ib_vco vco",
        "Xcoil outp outn ct 0 coil",
        f"Vholdp holdp 0 {bias[0][0]:.5f}",
        "Vsensep outp holdp 0",
        f"Vholdn holdn 0 {bias[0][1]:.5f}",
        "Vsensen outn holdn 0",
        "Hsense sense 0 Vsensep 1",
        "Hsump sum sum_mid Vsensep 1",
        "Hsumn sum_mid 0 Vsensen 1",
        ".options sparse",
        ".control",
        "set wr_singlescale",
    ]
    for index, (outp, outn) in enumerate(bias):
        body += [f"alter vholdp dc={outp:.5f}", f"alter vholdn dc={outn:.5f}"]
        for output, name in (("sense", "node"), ("sum", "sum")):
            body += [
                f"noise v({output}) vvctl {SWEEP}",
                "setplot noise1",
                f"wrdata noise_osc_{name}{index}.txt onoise_spectrum",
                "destroy all",
            ]
    body += [".endc", ""]
    cpu = spice_run("noise_osc_bias", "\n".join(body), corner)
    spectra = {"node": [], "sum": []}
    offsets = None
    for index in range(len(bias)):
        for name, values in spectra.items():
            data = wave(corner, f"noise_osc_{name}{index}.txt", ["density"])
            offsets = data["time"]
            values.append([float(value) for value in data["density"]])
    return [float(value) for value in offsets], spectra, cpu


# ==============================================================================
# Pump
# ==============================================================================

def pump_noise(corner, codes, rates=(0,)):
    """Pump output noise with UP and DN both on and VCTL held at its lock level, in
    each mode in one session, RATE altered between them."""
    vdd = corner["vdd"]
    body = [f"Vdd vdd 0 {vdd:.4f}"]
    body += bias_block(parked=("ib_vco", "ib_div"))
    body += codes_sources(vdd, codes["band"], codes["trim"])
    body += [
        f"Vup up 0 {vdd:.4f}",
        "Vupb upb 0 0",
        f"Vdn dn 0 {vdd:.4f}",
        "Vdnb dnb 0 0",
        f"Vcp_en cp_en 0 {vdd:.4f}",
        "Vrate rate 0 0",
        "Xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 cp_en iref_cp vctl rate cp",
        f"Vhold hold 0 {codes['vctl']:.5f} ac 1",
        "Vsense vctl hold 0",
        "Hsense sense 0 Vsense 1",
        "Vdummy dummy 0 0",
        "Rdummy dummy 0 1k",
        ".options sparse",
        ".control",
        "set wr_singlescale",
    ]
    for rate in rates:
        tag = MODE_TAGS[rate]
        body += [
            f"alter vrate dc={rate * vdd:.4f}",
            "* sink alone, source alone, then both for the noise",
            "alter vdn dc=0",
            f"alter vdnb dc={vdd:.4f}",
            "dc vdummy 0 0.001 0.001",
            f"wrdata noise_pump_up{tag}.txt i(vsense)",
            "destroy all",
            f"alter vdn dc={vdd:.4f}",
            "alter vdnb dc=0",
            "alter vup dc=0",
            f"alter vupb dc={vdd:.4f}",
            "dc vdummy 0 0.001 0.001",
            f"wrdata noise_pump_down{tag}.txt i(vsense)",
            "destroy all",
            f"alter vup dc={vdd:.4f}",
            "alter vupb dc=0",
            f"noise v(sense) vhold {SWEEP}",
            "setplot noise1",
            f"wrdata noise_pump{tag}.txt onoise_spectrum",
            "destroy all",
        ]
    body += [".endc", ""]
    cpu = spice_run("noise_pump", "\n".join(body), corner)
    entries = {}
    for rate in rates:
        tag = MODE_TAGS[rate]
        up = wave(corner, f"noise_pump_up{tag}.txt", ["current"])["current"][0]
        down = wave(corner, f"noise_pump_down{tag}.txt", ["current"])["current"][0]
        spectrum = wave(corner, f"noise_pump{tag}.txt", ["density"])
        entries[rate] = {
            "up_amp": abs(float(up)), "down_amp": abs(float(down)),
            "offset_hz": [float(value) for value in spectrum["time"]],
            "current_a_per_rthz": [float(value) for value in spectrum["density"]],
        }
    return entries, cpu


# ==============================================================================
# Edge-driven stages
# ==============================================================================

# Each stage is one switching node of a path. Its noise deck holds the inputs
# of the node's driver at their settled level and the node itself at mid-swing,
# and senses the current into it. Levels are "high", "low" (rails) or the name
# of a measured level. Stages of the same kind share one noise deck.
KINDS = {
    "pfd_ref_bar":      ("pfd", {"ref": "high"}, "ref_bar"),
    "pfd_ref_clock":    ("pfd", {"ref": "high", "ref_bar": "low"}, "ref_clock"),
    "pfd_set_bar":      ("pfd", {"ref": "high", "up_lock": "high", "ref_clock": "high",
                                 "reset_bar": "high"}, "up_set_bar"),
    "pfd_q":            ("pfd", {"ref": "high", "up_set_bar": "low", "up_q_bar": "high"}, "up_q"),
    "pfd_q_inv":        ("pfd", {"ref": "high", "up_q": "high"}, "up_q_inv"),
    "pfd_drive":        ("pfd", {"ref": "high", "up_pass": "low"}, "up"),
    "cp_nand":          ("cp", {"up": "high", "cp_en": "high"}, "up_nand"),
    "cp_switch":        ("cp", {"up_nand": "low"}, "sink_on"),
    "cp_nor":           ("cp", {"dnb": "low", "enb": "low", "cp_en": "high"}, "dnb_nor"),
    "cp_source":        ("cp", {"dnb_nor": "high"}, "source_onb"),
    "div_clock":        ("quaddiv", {"gatep": "gatep_high"}, "clockm"),
    "div_latch":        ("quaddiv", {"clockm": "clockm_low", "q": "q_low"}, "i"),
    "div_follower":     ("quaddiv", {"i": "i_high"}, "clock2m"),
    "div_second":       ("quaddiv", {"clock2m": "clock2m_low", "slave2p": "slave2p_low"}, "d2p"),
    "c2c_first":        ("cml2cmos", {"gate_n": "gate_n_low"}, "amp_n"),
    "c2c_second":       ("cml2cmos", {"amp_n": "high"}, "mid_n"),
    "c2c_output":       ("cml2cmos", {"mid_n": "low"}, "out"),
    "tspc_evaluate":    ("tspc_div2", {"latch": "high", "ck": "high"}, "charge"),
    "tspc_output":      ("tspc_div2", {"charge": "low", "ck": "high"}, "out"),
    "prescaler_delay":  ("tspc_div45", {"ck": "high"}, "ckb"),
    "prescaler_clock":  ("tspc_div45", {"ckb": "low"}, "ckd"),
    "prescaler_output": ("tspc_div45", {"lead_charge": "high", "ckd": "high"}, "lead"),
    "prescaler_invert": ("tspc_div45", {"lead": "low"}, "out"),
    "spine_first":      ("spinebuf", {"in": "high"}, "mid"),
    "spine_output":     ("spinebuf", {"mid": "low"}, "out"),
}

PINS = {
    "pfd":        ["vdd", "0", "ref", "fb", "up", "upb", "dn", "dnb"],
    "cp":         ["vdd", "0", "up", "upb", "dn", "dnb", "trim3", "trim2", "trim1", "trim0",
                   "cp_en", "iref", "vctl", "rate"],
    "quaddiv":    ["vdd", "0", "ckp", "ckn", "i", "ib", "q", "qb", "d2p", "d2n", "ib_div"],
    "cml2cmos":   ["vdd", "0", "inp", "inn", "out"],
    "tspc_div2":  ["vdd", "0", "ck", "out", "outb"],
    "tspc_div45": ["vdd", "0", "ck", "mod", "out"],
    "spinebuf":   ["vdd", "0", "in", "out"],
}

# pins that need a level when the stage does not hold them
PIN_LEVELS = {
    "pfd":        {"ref": "low", "fb": "low"},
    "cp":         {"up": "low", "upb": "high", "dn": "low", "dnb": "high", "cp_en": "high",
                   "vctl": "vctl", "rate": "low"},
    "quaddiv":    {"ckp": "low", "ckn": "low"},
    "cml2cmos":   {"inp": "half", "inn": "half"},
    "tspc_div2":  {"ck": "low"},
    "tspc_div45": {"ck": "low", "mod": "low"},
    "spinebuf":   {"in": "low"},
}

# stages of each path in edge order: (stage, kind, run, node in that run, rising)
PATHS = {
    "reference": ("reference input, PFD and pump switch drivers", REFERENCE_HZ, [
        ("pfd_ref_bar", "pfd_ref_bar", "pfd", "xpfd.ref_bar", False),
        ("pfd_ref_clock", "pfd_ref_clock", "pfd", "xpfd.ref_clock", True),
        ("pfd_up_set_bar", "pfd_set_bar", "pfd", "xpfd.up_set_bar", False),
        ("pfd_up_q", "pfd_q", "pfd", "xpfd.up_q", True),
        ("pfd_up_q_inv", "pfd_q_inv", "pfd", "xpfd.up_q_inv", False),
        ("pfd_up", "pfd_drive", "pfd", "up", True),
        ("cp_up_nand", "cp_nand", "pfd", "xcp.up_nand", False),
        ("cp_sink_on", "cp_switch", "pfd", "xcp.sink_on", True),
    ]),
    "feedback": ("divider, converter, prescaler, last TSPC, PFD and pump switch drivers",
                 REFERENCE_HZ, [
        ("div_clockm", "div_clock", "chain", "xdiv.clockm", False),
        ("div_i", "div_latch", "chain", "ph_i", True),
        ("div_clock2m", "div_follower", "chain", "xdiv.clock2m", True),
        ("div_d2p", "div_second", "chain", "d2p", True),
        ("c2c_d2_amp_n", "c2c_first", "chain", "xc4.amp_n", True),
        ("c2c_d2_mid_n", "c2c_second", "chain", "xc4.mid_n", False),
        ("c2c_d2_out", "c2c_output", "chain", "d2", True),
        # the prescaler's output falls on the delayed clock with its second
        # stage held high, so the edge passes the clock buffer, not that stage
        ("prescaler_ckb", "prescaler_delay", "chain", "xfb45.ckb", False),
        ("prescaler_ckd", "prescaler_clock", "chain", "xfb45.ckd", True),
        ("prescaler_lead", "prescaler_output", "chain", "xfb45.lead", False),
        ("prescaler_out", "prescaler_invert", "chain", "div45", True),
        ("tspc_charge", "tspc_evaluate", "chain", "xfb2.charge", False),
        ("tspc_out", "tspc_output", "chain", "fb", True),
        # the FB side of the PFD repeats the REF side's devices, so it shares
        # their noise decks
        ("pfd_fb_bar", "pfd_ref_bar", "pfd", "xpfd.fb_bar", False),
        ("pfd_fb_clock", "pfd_ref_clock", "pfd", "xpfd.fb_clock", True),
        ("pfd_dn_set_bar", "pfd_set_bar", "pfd", "xpfd.dn_set_bar", False),
        ("pfd_dn_q", "pfd_q", "pfd", "xpfd.dn_q", True),
        ("pfd_dn_q_inv", "pfd_q_inv", "pfd", "xpfd.dn_q_inv", False),
        ("pfd_dn", "pfd_drive", "pfd", "dn", True),
        ("cp_dnb_nor", "cp_nor", "pfd", "xcp.dnb_nor", True),
        ("cp_source_onb", "cp_source", "pfd", "xcp.source_onb", False),
    ]),
    "output": ("first divide-by-2, converter and spine buffer", OUTPUT_HZ, [
        ("div_clockm", "div_clock", "chain", "xdiv.clockm", False),
        ("div_i", "div_latch", "chain", "ph_i", True),
        ("c2c_i_amp_n", "c2c_first", "chain", "xc0.amp_n", True),
        ("c2c_i_mid_n", "c2c_second", "chain", "xc0.mid_n", False),
        ("c2c_i_out", "c2c_output", "chain", "c_i", True),
        ("spine_i_mid", "spine_first", "chain", "xsp_i.mid", False),
        ("spine_i_out", "spine_output", "chain", "spine_i", True),
    ]),
}

# measured levels for the CML stages: name -> (run node, take the high end)
MEASURED_LEVELS = {
    "gatep_high":   ("xdiv.gatep", True),
    "clockm_low":   ("xdiv.clockm", False),
    "q_low":        ("ph_q", False),
    "i_high":       ("ph_i", True),
    "clock2m_low":  ("xdiv.clock2m", False),
    "slave2p_low":  ("xdiv.slave2p", False),
    "gate_n_low":   ("xc4.gate_n", False),
}


def pfd_deck(corner, codes, stop, output, vectors):
    """PFD and pump with REF and FB from equal sources, as in lock."""
    vdd = corner["vdd"]
    points = ["0 0"]
    edge = REFERENCE_HZ ** -1 / 4
    while edge < stop:
        points += [f"{edge:.6e} 0", f"{edge + REF_EDGE:.6e} {vdd:.4f}",
                   f"{edge + 0.5 / REFERENCE_HZ:.6e} {vdd:.4f}",
                   f"{edge + 0.5 / REFERENCE_HZ + REF_EDGE:.6e} 0"]
        edge += 1 / REFERENCE_HZ
    source = "PWL(" + " ".join(points) + ")"
    body = [f"Vdd vdd 0 {vdd:.4f}"]
    body += bias_block(parked=("ib_vco", "ib_div"))
    body += codes_sources(vdd, codes["band"], codes["trim"])
    body += [
        f"Vref ref_drive 0 {source}",
        f"Rref ref_drive ref {SOURCE_OHM}",
        f"Vfb fb_drive 0 {source}",
        f"Rfb fb_drive fb {SOURCE_OHM}",
        f"Vcp_en cp_en 0 {vdd:.4f}",
        "Xpfd vdd 0 ref fb up upb dn dnb pfd",
        "Vrate rate 0 0",
        "Xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 cp_en iref_cp vctl rate cp",
        "Xlpf vdd 0 vctl 0 0 lpf",
        f"Vvctl vctl_set 0 {codes['vctl']:.5f}",
        "Rvctl vctl_set vctl 10meg",
        "Cw_vctl vctl 0 15f",
        "Cw_up up 0 4f",
        "Cw_upb upb 0 4f",
        "Cw_dn dn 0 4f",
        "Cw_dnb dnb 0 4f",
        "Cw_ref ref 0 8f",
        "Cw_fb fb 0 8f",
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} 0 {TMAX_EDGE:.4e}",
        f"wrdata {output} " + " ".join(f"v({vector})" for vector in vectors),
        ".endc",
        "",
    ]
    return "\n".join(body)


def chain_deck(corner, codes, output, vectors):
    """Oscillator, divider, converters, spine buffers and the feedback divider."""
    vdd = corner["vdd"]
    body = [f"Vdd vdd 0 {vdd:.4f}"]
    body += bias_block(parked=("iref_cp",))
    body += codes_sources(vdd, codes["band"], codes["trim"])
    body += [
        f"Vvctl vctl_set 0 {codes['vctl']:.5f}",
        "Rvctl vctl_set vctl 10meg",
        "Xlpf vdd 0 vctl 0 0 lpf",
        "Cw_vctl vctl 0 15f",
        "Xvco vdd 0 ct outp outn vctl band3 band2 band1 band0 ib_vco vco",
        "Xcoil outp outn ct 0 coil",
        "Xdiv vdd 0 outp outn ph_i ph_ib ph_q ph_qb d2p d2n ib_div quaddiv",
        "Xc0 vdd 0 ph_i ph_ib c_i cml2cmos",
        "Xc1 vdd 0 ph_ib ph_i c_ib cml2cmos",
        "Xc2 vdd 0 ph_q ph_qb c_q cml2cmos",
        "Xc3 vdd 0 ph_qb ph_q c_qb cml2cmos",
        "Xc4 vdd 0 d2p d2n d2 cml2cmos",
        "Xsp_i vdd 0 c_i spine_i spinebuf",
        "Xsp_ib vdd 0 c_ib spine_ib spinebuf",
        "Xsp_q vdd 0 c_q spine_q spinebuf",
        "Xsp_qb vdd 0 c_qb spine_qb spinebuf",
        "* RATE low, the 125 MHz mode",
        "Vrate rate 0 0",
        "Xfb45 vdd 0 d2 rate div45 tspc_div45",
        "Xfb2 vdd 0 div45 fb fbb tspc_div2",
        "Xfb62 vdd 0 fbb fb62 fb62b tspc_div2",
        "* the PFD as the feedback load, REF held low",
        "Xpfd vdd 0 0 fb up upb dn dnb pfd",
        "Cw_up up 0 4f",
        "Cw_dn dn 0 4f",
        "Cfb62 fb62 0 5f",
    ]
    for phase in ("i", "ib", "q", "qb"):
        body.append(f"Rspine_{phase} spine_{phase} far_{phase} "
                    "sky130_fd_pr__res_generic_m4 w=1 l=500")
        body.append(f"Xspine_{phase} far_{phase} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10")
    for net, load in (("outp", 12), ("outn", 12), ("ph_i", 8), ("ph_ib", 8), ("ph_q", 8),
                      ("ph_qb", 8), ("d2p", 5), ("d2n", 5), ("c_i", 5), ("c_ib", 5),
                      ("c_q", 5), ("c_qb", 5), ("d2", 5), ("div45", 3),
                      ("fb", 8), ("fbb", 3)):
        body.append(f"Cw_{net} {net} 0 {load}f")
    body += [
        ".ic v(outp)=0.75 v(outn)=0.45 v(ph_i)=1.29 v(ph_ib)=1.27",
        ".control",
        "set wr_singlescale",
        f"tran 1p {CHAIN_RUN:.6e} 0 {TMAX:.4e}",
        f"wrdata {output} " + " ".join(f"v({vector})" for vector in vectors),
        ".endc",
        "",
    ]
    return "\n".join(body)


def edge_transients(corner, codes):
    """Transition times of every path node and the PFD's overlap in lock."""
    vdd = corner["vdd"]
    pfd_nodes = sorted({node for _, _, stages in PATHS.values()
                        for _, _, run, node, _ in stages if run == "pfd"})
    chain_nodes = sorted({node for _, _, stages in PATHS.values()
                          for _, _, run, node, _ in stages if run == "chain"}
                         | {node for node, _ in MEASURED_LEVELS.values()})
    stop = (PFD_CYCLES + 0.5) / REFERENCE_HZ
    cpu = spice_run("noise_pfd", pfd_deck(corner, codes, stop, "noise_pfd.txt", pfd_nodes),
                    corner)
    cpu += spice_run("noise_chain", chain_deck(corner, codes, "noise_chain.txt", chain_nodes),
                     corner)
    runs = {
        "pfd": (wave(corner, "noise_pfd.txt", pfd_nodes), 1 / REFERENCE_HZ),
        "chain": (wave(corner, "noise_chain.txt", chain_nodes), CHAIN_AFTER),
    }

    ranges = {}
    for run, (data, after) in runs.items():
        for node in data:
            if node != "time":
                ranges[(run, node)] = measure.value_range(data["time"], data[node], after,
                                                          data["time"][-1])
    levels = {name: ranges[("chain", node)][1 if high else 0]
              for name, (node, high) in MEASURED_LEVELS.items()}

    timing = {}
    for _, _, stages in PATHS.values():
        for stage, _, run, node, rising in stages:
            data, after = runs[run]
            try:
                timing[stage] = measure.edge_times(data["time"], data[node], after, rising,
                                                   LOW_SHARE, HIGH_SHARE)
            except measure.MeasureError as error:
                raise NoiseError(f"node {node} of run noise_{run}: {error}") from None

    data = runs["pfd"][0]
    overlap = min(measure.duty_cycle(data["time"], data[node], vdd / 2, PFD_CYCLES - 1)
                  for node in ("up", "dn"))
    return timing, levels, ranges, overlap, cpu


def chain_middles(ranges):
    """Mid-swing of each stage kind's node in the chain run."""
    middles = {}
    for _, _, stages in PATHS.values():
        for _, kind, run, node, _ in stages:
            if run == "chain":
                low, high = ranges[("chain", node)]
                middles[kind] = (low + high) / 2
    return middles


def stage_noise(corner, codes, levels, middles, kinds=None):
    """Short-circuit noise current and drive current of each stage kind.

    middles holds the held node's level for a kind, mid-supply where it has
    none. kinds defaults to every kind. Each kind gets a deck of its own: with
    every held copy in one circuit, each operating point needed gmin stepping
    and the decks took minutes.
    """
    vdd = corner["vdd"]
    named = {"high": vdd, "low": 0.0, "half": vdd / 2, "vctl": codes["vctl"]}
    named.update(levels)

    result, cpu = {}, 0.0
    for kind in sorted(kinds or KINDS):
        block, held, output = KINDS[kind]

        def node_of(name):
            return name if name in PINS[block] else f"xstage.{name}"

        nets = PINS[block]
        body = [f"Vdd vdd 0 {vdd:.4f}"]
        body += codes_sources(vdd, codes["band"], codes["trim"])
        if block == "quaddiv":
            body += bias_block(parked=UNUSED_BIAS)
        body += ["Vnoise noise_in 0 0 ac 1", "Rnoise noise_in 0 1k",
                 "Xstage " + " ".join(nets) + f" {block}"]
        fixed = dict(PIN_LEVELS[block])
        fixed.update(held)
        for name, level in fixed.items():
            if name != output:
                body.append(f"Vheld_{name} {node_of(name)} 0 {named[level]:.5f}")
        body += [
            f"Vmiddle middle 0 {middles.get(kind, vdd / 2):.5f}",
            f"Vsense {node_of(output)} middle 0",
            "Hsense sense 0 Vsense 1",
            ".options sparse",
            ".control",
            "set wr_singlescale",
            "dc vnoise 0 0.001 0.001",
            f"wrdata noise_{kind}_drive.txt i(vsense)",
            "destroy all",
            f"noise v(sense) vnoise {EDGE_SWEEP}",
            "setplot noise1",
            f"wrdata noise_{kind}.txt onoise_spectrum",
            ".endc",
            "",
        ]
        cpu += spice_run(f"noise_{kind}", "\n".join(body), corner)
        drive = wave(corner, f"noise_{kind}_drive.txt", ["drive"])["drive"][0]
        spectrum = wave(corner, f"noise_{kind}.txt", ["density"])
        result[kind] = {
            "drive_amp": abs(float(drive)),
            "offset_hz": [float(value) for value in spectrum["time"]],
            "current_a_per_rthz": [float(value) for value in spectrum["density"]],
        }
    return result, cpu


# ==============================================================================
# Section
# ==============================================================================

def characterise(corner, codes, rates=(0,)):
    """The "noise" section of each mode at one corner, by the pump's RATE level.

    corner: header, netlist, dir, vdd, temp (deg C); codes: band, trim and vctl
    of the locked loop at that corner. The modes share every run, and only the
    pump's own noise is measured in each.
    """
    missing = [key for key in ("header", "netlist", "dir", "vdd", "temp") if key not in corner]
    missing += [key for key in ("band", "trim", "vctl") if key not in codes]
    if missing:
        raise NoiseError("characterise needs " + ", ".join(missing))
    folder = os.path.join(corner["dir"], "noise")
    os.makedirs(folder, exist_ok=True)
    corner = dict(corner, folder=folder)
    cpu = {}

    oscillator, bias, cpu["isf"] = oscillator_isf(corner, codes)
    offsets, spectra, cpu["osc_bias"] = oscillator_bias_noise(corner, codes, bias)
    oscillator["offset_hz"] = offsets
    oscillator["tank_current_a_per_rthz"] = spectra["node"]
    oscillator["tank_sum_a_per_rthz"] = spectra["sum"]
    oscillator["floor_hz"] = FLOOR_HZ

    pumps, cpu["pump"] = pump_noise(corner, codes, rates)
    timing, levels, ranges, overlap, cpu["edges_tran"] = edge_transients(corner, codes)
    kinds, cpu["edges_noise"] = stage_noise(corner, codes, levels, chain_middles(ranges))
    print(f"cpu_noise_s = {sum(cpu.values()):.1f}")

    # The UP and DN overlap is the PFD's reset pulse, which the mode leaves as
    # it is, so its share of the cycle follows the reference rate.
    sections = {}
    for rate in rates:
        reference_hz = MODE_REFERENCE_HZ[rate]
        paths = []
        for name, (about, edge_rate, stages) in PATHS.items():
            entries = []
            for stage, kind, _, _, _ in stages:
                first, last = timing[stage]
                entries.append(dict(kinds[kind], name=stage, kind=kind, edge_first_s=first,
                                    edge_last_s=last, swing_share=HIGH_SHARE - LOW_SHARE))
            if name in SAMPLED_PATHS:
                edge_rate = reference_hz
            paths.append({"name": name, "about": about, "rate_hz": edge_rate, "stages": entries})
        sections[rate] = {
            "estimate": "device noise from ngspice .noise at bias points, weighted by "
                        "sensitivities from noiseless transients",
            "temperature_c": corner["temp"],
            "oscillator": oscillator,
            "pump": dict(pumps[rate], on_share=overlap * reference_hz / REFERENCE_HZ),
            "paths": paths,
        }
    return sections


# ==============================================================================
# Main
# ==============================================================================

CORNERS = {"tt": (1.80, 27), "ss": (1.71, 105), "ff": (1.89, -40)}
CELLS = ["bias", "pfd", "cp", "lpf", "vco", "quaddiv", "cml2cmos", "spinebuf", "tspc_div2",
         "tspc_div45", "coil"]


def main():
    """python3 benches/noise.py CORNER OUTPUT [BAND TRIM VCTL_SHARE]

    Runs the characterisation on the schematic blocks of spice/ with the
    corner header of build/corner/ and writes the section to OUTPUT. The codes
    default to band 8, TRIM 10 and VCTL at 0.4133 of VDD.
    """
    import json

    if len(sys.argv) not in (3, 6) or sys.argv[1] not in CORNERS:
        print(main.__doc__, file=sys.stderr)
        return 2
    name, output = sys.argv[1], sys.argv[2]
    band, trim, share = (int(sys.argv[3]), int(sys.argv[4]), float(sys.argv[5])) \
        if len(sys.argv) == 6 else (8, 10, 0.4133)
    vdd, temp = CORNERS[name]
    folder = os.path.join(ROOT, "build", "noise", name)
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, "netlist.spice")
    with open(netlist, "w") as handle:
        for cell in CELLS:
            with open(os.path.join(ROOT, "spice", f"{cell}.spice")) as source:
                handle.write(source.read() + "\n")
    corner = {"header": os.path.join(ROOT, "build", "corner", f"{name}.spice"),
              "netlist": netlist, "dir": folder, "vdd": vdd, "temp": temp}
    codes = {"band": band, "trim": trim, "vctl": share * vdd}
    try:
        section = characterise(corner, codes)[0]
    except (NoiseError, spice.SpiceError, measure.MeasureError) as error:
        print(f"noise characterisation failed: {error}", file=sys.stderr)
        return 1
    section["codes"] = codes
    origin = (f"generated by benches/noise.py (make noise CORNER={name} CODES=\"{band} {trim} "
              f"{share:g}\") from the schematic blocks; a test input of the model's unit tests, "
              "not a figure of record")
    with open(output, "w") as handle:
        json.dump({"origin": origin, **section}, handle, indent=1)
        handle.write("\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
