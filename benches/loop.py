#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed-loop bench of the whole PLL on transistors
# ------------------------------------------------------------------------------
"""Closed-loop bench, run once for each corner by sign-off.

Reads SIGNOFF_HEADER (corner models) and SIGNOFF_NETLIST (the blocks), works
in SIGNOFF_DIR and prints its figures as 'name = value' lines.
"""

import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as lm  # noqa: E402

ROOT = os.getcwd()

F_TARGET = 4.000e9
RATIO = 32
REF_PERIOD = RATIO / F_TARGET
TMAX = 1.0 / (50 * F_TARGET)
REF_EDGE = 100e-12
REF_SOURCE_OHM = 50

V_LOW_RATIO = 0.30
V_HIGH_RATIO = 0.70
BAND_MARGIN = 20e6
SWEEP_POINTS = 9

# Icp*|Kvco| held at 19.5 units times 120 MHz/V, the loop's design centre
LOOP_CONSTANT = 19.5 * 120.0
UNITS_BASE = 12
TRIM_MAX = 15

VCO_RUN = 15e-9
VCO_CYCLES = 20
# VCTL step for the varactor capacitance; the after-window waits five of the
# varactor gates' 6 ns bias time constants
CAP_STEP = 0.02
CAP_AT = 25e-9
CAP_STOP = 60e-9
PRE_RUN = 60e-9
CLOSE_AFTER = 40e-9
PHASE_ERROR = 0.5e-9
SETTLE_RUN = 2600e-9
TMAX_EDGE = REF_PERIOD / 200
FB_EDGE = 50e-12
HOLD_EDGES = 64
SETTLE_BAND = 5e-12
STEP = 20e-12
LOCK_CYCLES = 10


class BenchError(RuntimeError):
    pass


# ==============================================================================
# ngspice
# ==============================================================================

def spice_run(name, body, corner):
    """Runs one deck in the bench's folder and returns its CPU seconds."""
    folder = corner["dir"]
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w") as handle:
        handle.write(f"{name}\n")
        handle.write(f".include {corner['header']}\n")
        handle.write(f".include {corner['netlist']}\n")
        handle.write(body)
        handle.write(".end\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    log = os.path.join(folder, f"{name}.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(log) as handle:
        text = handle.read()
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}): "
                         f"{failed[0] if failed else 'see ' + log}")
    return cpu


def sources(vdd, band, trim, cp_enable):
    """Code inputs from the logic, each through 100 ohm."""
    lines = []
    levels = {f"band{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(4)})
    levels.update({"preset_en": 0, "preset_sel": 0, "pd": 0})
    for net, level in levels.items():
        lines.append(f"V{net} {net}_drive 0 {level * vdd:.4f}")
        lines.append(f"R{net} {net}_drive {net} 100")
    if cp_enable is None:
        lines.append("Vcp_en cp_en_drive 0 0")
    else:
        lines.append(f"Vcp_en cp_en_drive 0 PWL(0 0 {cp_enable:.6e} 0 "
                     f"{cp_enable + REF_EDGE:.6e} {vdd:.4f})")
    lines.append("Rcp_en cp_en_drive cp_en 100")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Oscillator characterisation
# ==============================================================================

def vco_deck(points, vdd, folder_prefix, filtered=True, held=None, stop=VCO_RUN,
             vectors="v(outp) v(outn)"):
    """Oscillator with its real divider and converter loads.

    Filtered, VCTL is set through 10 Mohm and carries the idle pump and the
    filter, so the varactors see the control node's own impedance; otherwise
    a source holds VCTL, at each point's level or on the waveform held.
    """
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        "Vpd pd 0 0",
        "Xbias vdd 0 pd ib_vco ib_div iref_cp bias",
    ]
    if filtered:
        body += [
            "Vvctl vctl_set 0 0.9",
            "Rvctl vctl_set vctl 10meg",
            f"Vhigh high 0 {vdd:.4f}",
            "Xcp vdd 0 0 high 0 high high 0 0 0 0 iref_cp vctl cp",
            "Xlpf vdd 0 vctl 0 0 lpf",
            "Cw_vctl vctl 0 15f",
        ]
    else:
        body += [
            "* pump reference output parked at a diode-like level",
            "Viref iref_cp 0 0.7",
            f"Vvctl vctl 0 {held or 0.9}",
        ]
    for bit in range(4):
        body.append(f"Vband{bit} band{bit} 0 0")
    body += [
        "Xvco vdd 0 ct outp outn vctl band3 band2 band1 band0 ib_vco vco",
        "Xcoil outp outn ct coil",
        "Xdiv vdd 0 outp outn ph_i ph_ib ph_q ph_qb d2p d2n ib_div quaddiv",
        "Xc0 vdd 0 ph_i ph_ib c_i cml2cmos",
        "Xc1 vdd 0 ph_ib ph_i c_ib cml2cmos",
        "Xc2 vdd 0 ph_q ph_qb c_q cml2cmos",
        "Xc3 vdd 0 ph_qb ph_q c_qb cml2cmos",
        "Xc4 vdd 0 d2p d2n c_d2 cml2cmos",
        "Cw_outp outp 0 12f",
        "Cw_outn outn 0 12f",
        "* kicks: a symmetric netlist holds the balanced states that mismatch breaks",
        ".ic v(outp)=0.75 v(outn)=0.45 v(ph_i)=1.29 v(ph_ib)=1.27",
        ".control",
        "set wr_singlescale",
    ]
    for index, (band, vctl) in enumerate(points):
        for bit in range(4):
            body.append(f"alter vband{bit} dc={((band >> bit) & 1) * vdd:.4f}")
        if held is None:
            body.append(f"alter vvctl dc={vctl:.5f}")
        body.append(f"tran 1p {stop:.4e} 0 {TMAX:.4e}")
        body.append(f"wrdata {folder_prefix}{index}.txt {vectors}")
        body.append("destroy all")
        body.append("reset")
    body += [".endc", ""]
    return "\n".join(body)


def vco_frequencies(points, corner, name):
    vdd = corner["vdd"]
    cpu = spice_run(name, vco_deck(points, vdd, f"{name}_"), corner)
    frequencies = []
    for index in range(len(points)):
        wave = lm.read_wrdata(os.path.join(corner["dir"], f"{name}_{index}.txt"),
                              ["outp", "outn"])
        frequencies.append(lm.frequency(wave["time"], wave["outp"] - wave["outn"], 0.0,
                                        VCO_CYCLES))
    return np.array(frequencies), cpu


def choose_codes(corner):
    """BAND, TRIM and the start VCTL for 4.000 GHz, as the calibration would pick them."""
    vdd = corner["vdd"]
    v_low, v_high = V_LOW_RATIO * vdd, V_HIGH_RATIO * vdd

    # lowest band whose V_L frequency clears the target by the search margin,
    # by the calibration's binary search and a check of the band it returns
    low, high, cpu_bands, tried = 0, 15, 0.0, {}
    while low < high:
        middle = (low + high) // 2
        rate, cpu = vco_frequencies([(middle, v_low)], corner, f"vco_band{middle}")
        tried[middle], cpu_bands = float(rate[0]), cpu_bands + cpu
        if tried[middle] >= F_TARGET + BAND_MARGIN:
            high = middle
        else:
            low = middle + 1
    band = low
    if band not in tried:
        rate, cpu = vco_frequencies([(band, v_low)], corner, f"vco_band{band}")
        tried[band], cpu_bands = float(rate[0]), cpu_bands + cpu
    if tried[band] < F_TARGET + BAND_MARGIN:
        raise BenchError(f"no band reaches {(F_TARGET + BAND_MARGIN) / 1e9:.3f} GHz at V_L; "
                         f"band {band} gives {tried[band] / 1e9:.4f} GHz")

    grid = np.linspace(v_low, v_high, SWEEP_POINTS)
    tuning, cpu_sweep = vco_frequencies([(band, v) for v in grid], corner, "vco_sweep")
    if np.any(np.diff(tuning) >= 0):
        raise BenchError(f"band {band}: frequency does not fall as VCTL rises: "
                         + ", ".join(f"{f / 1e9:.4f}" for f in tuning))
    if not tuning[-1] <= F_TARGET <= tuning[0]:
        raise BenchError(f"band {band} spans {tuning[-1] / 1e9:.4f} to {tuning[0] / 1e9:.4f} GHz, "
                         "not 4.000 GHz")
    vctl = float(np.interp(F_TARGET, tuning[::-1], grid[::-1]))

    # one more point at the estimate, for a curve that bends
    check, cpu_check = vco_frequencies([(band, vctl)], corner, "vco_check")
    grid = np.append(grid, vctl)
    tuning = np.append(tuning, check)
    order = np.argsort(grid)
    grid, tuning = grid[order], tuning[order]
    vctl = float(np.interp(F_TARGET, tuning[::-1], grid[::-1]))
    tangent = float(-np.interp(vctl, 0.5 * (grid[1:] + grid[:-1]), np.diff(tuning) / np.diff(grid))) / 1e6
    secant = (tuning[0] - tuning[-1]) / (v_high - v_low) / 1e6
    units = int(np.clip(round(LOOP_CONSTANT / secant), UNITS_BASE, UNITS_BASE + TRIM_MAX))
    return {
        "band": band, "trim": units - UNITS_BASE, "vctl": vctl, "kvco": secant,
        "tangent": tangent, "tuning": tuning, "grid": grid,
        "cpu": cpu_bands + cpu_sweep + cpu_check,
    }


def vctl_capacitance(corner, band, vctl):
    """Charge the oscillator draws from VCTL for a small step, over the step."""
    vdd = corner["vdd"]
    stop = CAP_STOP
    step = (f"PWL(0 {vctl:.5f} {CAP_AT:.4e} {vctl:.5f} {CAP_AT + 0.5e-9:.4e} "
            f"{vctl + CAP_STEP:.5f} {stop:.4e} {vctl + CAP_STEP:.5f})")
    deck = vco_deck([(band, vctl)], vdd, "vco_cap_", filtered=False, held=step, stop=stop,
                    vectors="i(vvctl)")
    cpu = spice_run("vco_cap", deck, corner)
    wave = lm.read_wrdata(os.path.join(corner["dir"], "vco_cap_0.txt"), ["ivctl"])
    time = wave["time"]
    charge = -np.concatenate(([0.0], np.cumsum(0.5 * (wave["ivctl"][1:] + wave["ivctl"][:-1])
                                                 * np.diff(time))))
    before = lm.mean_over(time, charge, CAP_AT - 4e-9, CAP_AT)
    after = lm.mean_over(time, charge, stop - 4e-9, stop)
    capacitance = (after - before) / CAP_STEP
    if not 0 < capacitance < 5e-12:
        raise BenchError(f"VCTL capacitance of the oscillator reads {capacitance * 1e15:.1f} fF")
    return capacitance, cpu


# ==============================================================================
# Closed loop
# ==============================================================================

def reference_pwl(vdd, delay, stop):
    """125 MHz reference with real edges."""
    points = ["0 0"]
    edge = delay
    while edge < stop:
        points.append(f"{edge:.6e} 0")
        points.append(f"{edge + REF_EDGE:.6e} {vdd:.4f}")
        points.append(f"{edge + REF_PERIOD / 2:.6e} {vdd:.4f}")
        points.append(f"{edge + REF_PERIOD / 2 + REF_EDGE:.6e} 0")
        edge += REF_PERIOD
    return "Vref ref_drive 0 PWL(" + " ".join(points) + ")\n"


def control(name, stop, save_from, step, vectors):
    return "\n".join([
        ".control",
        "set wr_singlescale",
        f"tran 1p {stop:.6e} {save_from:.6e} {step:.4e}",
        f"wrdata {name}.txt " + " ".join(vectors),
        ".endc",
        "",
    ])


def settle_deck(corner, codes, reference, cp_enable, stop, save_from):
    """Transistor bias, PFD, pump and filter around the fitted oscillator and divider."""
    vdd = corner["vdd"]
    grid = " ".join(f"{v:.5f}" for v in codes["grid"])
    rates = " ".join(f"{f / RATIO:.7e}" for f in codes["tuning"])
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        sources(vdd, codes["band"], codes["trim"], cp_enable),
        reference,
        f"Rref ref_drive ref {REF_SOURCE_OHM}",
        "Xbias vdd 0 pd ib_vco ib_div iref_cp bias",
        "* unused bias outputs parked at a diode-like level",
    ]
    for net in ("ib_vco", "ib_div"):
        body.append(f"Vpark_{net} {net} 0 0.7")
    body += [
        "Xpfd vdd 0 ref fb up upb dn dnb pfd",
        "Xcp vdd 0 up upb dn dnb trim3 trim2 trim1 trim0 cp_en iref_cp vctl cp",
        "Xlpf vdd 0 vctl preset_en preset_sel lpf",
        "* oscillator and /32 fitted to runs vco_sweep and vco_cap of this corner",
        f"Cvaractor vctl 0 {codes['capacitance']:.4e}",
        "Aoscillator vctl fb_digital oscillator_fit",
        f".model oscillator_fit d_osc(cntl_array=[{grid}] freq_array=[{rates}]",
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
        f".ic v(vctl)={codes['vctl']:.5f}",
        control("settle", stop, save_from, TMAX_EDGE, ["v(ref)", "v(fb)", "v(vctl)"]),
    ]
    return "\n".join(body)


def loop_deck(corner, codes, vctl, reference, cp_enable, stop, save_from, output="lock10"):
    """The whole PLL on transistors with its spine and logic loads."""
    vdd = corner["vdd"]
    body = [
        f".include {ROOT}/spice/pll.spice",
        f"Vdd vdd 0 {vdd:.4f}",
        sources(vdd, codes["band"], codes["trim"], cp_enable),
        reference,
        f"Rref ref_drive ref {REF_SOURCE_OHM}",
        "Xpll vdd 0 pd ref band3 band2 band1 band0 trim3 trim2 trim1 trim0",
        "+ cp_en preset_en preset_sel spine_i spine_ib spine_q spine_qb ref62 fb62 pll",
        "* spine loads: 500 um of metal 4 into 200 fF at the far end",
    ]
    for phase in ("i", "ib", "q", "qb"):
        body.append(f"Rspine_{phase} spine_{phase} far_{phase} sky130_fd_pr__res_generic_m4 w=1 l=500")
        body.append(f"Xspine_{phase} far_{phase} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10")
    body += [
        "* logic inputs",
        "Cref62 ref62 0 5f",
        "Cfb62 fb62 0 5f",
        "* kicks: a symmetric netlist holds the balanced states that mismatch breaks",
        f".ic v(xpll.vctl)={vctl:.5f} v(xpll.outp)=0.75 v(xpll.outn)=0.45",
        "+ v(xpll.ph_i)=1.29 v(xpll.ph_ib)=1.27",
        control(output, stop, save_from, TMAX,
                ["v(ref)", "v(xpll.fb)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.vctl)",
                 "i(vdd)", "v(ref62)", "v(fb62)"]),
    ]
    return "\n".join(body)


SETTLE_VECTORS = ["ref", "fb", "vctl"]
LOOP_VECTORS = ["ref", "fb", "outp", "outn", "vctl", "ivdd", "ref62", "fb62"]


def place_reference(corner, name, deck_of, vectors, lead):
    """Open-loop run, then the REF delay and closing time for a given lead of REF."""
    vdd = corner["vdd"]
    quiet = reference_pwl(vdd, REF_PERIOD / 4, PRE_RUN)
    cpu = spice_run(name + "_open", deck_of(quiet, None, PRE_RUN, 0.0), corner)
    wave = lm.read_wrdata(os.path.join(corner["dir"], f"{name}.txt"), vectors)
    feedback = lm.crossings(wave["time"], wave["fb"], vdd / 2)
    later = feedback[feedback > CLOSE_AFTER]
    if later.size == 0:
        raise BenchError(f"no feedback edge after {CLOSE_AFTER * 1e9:.0f} ns in run {name}_open")
    # the source's ramp starts half an edge before REF crosses mid-supply
    first_ref = float(later[0]) - lead - REF_EDGE / 2
    return first_ref % REF_PERIOD, first_ref - REF_PERIOD / 2, cpu


def settle(corner, codes):
    """Settling run from the preset VCTL with REF leading by PHASE_ERROR."""
    vdd = corner["vdd"]

    def deck_of(reference, cp_enable, stop, save_from):
        return settle_deck(corner, codes, reference, cp_enable, stop, save_from)

    delay, close, cpu_open = place_reference(corner, "settle", deck_of, SETTLE_VECTORS,
                                             PHASE_ERROR)
    stop = close + SETTLE_RUN
    cpu = spice_run("settle", deck_of(reference_pwl(vdd, delay, stop), close, stop, 0.0), corner)
    wave = lm.read_wrdata(os.path.join(corner["dir"], "settle.txt"), SETTLE_VECTORS)

    ref_edges = lm.crossings(wave["time"], wave["ref"], vdd / 2)
    fb_edges = lm.crossings(wave["time"], wave["fb"], vdd / 2)
    times, spacing = lm.edge_spacing(ref_edges, fb_edges, REF_PERIOD)
    closed = times > close
    times, spacing = times[closed], spacing[closed]
    last = times[-1]
    return {
        "settle_ns": lm.settle_time(times, spacing, close, SETTLE_BAND, HOLD_EDGES) * 1e9,
        "hold_pp_ps": lm.hold_peak_to_peak(spacing, HOLD_EDGES) * 1e12,
        "spacing": float(np.mean(spacing[-HOLD_EDGES:])),
        "vctl": lm.mean_over(wave["time"], wave["vctl"], last - HOLD_EDGES * REF_PERIOD, last),
        "cpu": cpu_open + cpu, "length_ns": (stop - close) * 1e9,
    }


def vctl_change(wave, window):
    """VCTL averaged over the cycle before the window against its last cycle."""
    before = lm.mean_over(wave["time"], wave["vctl"], window[0] - REF_PERIOD, window[0])
    after = lm.mean_over(wave["time"], wave["vctl"], window[-1] - REF_PERIOD, window[-1])
    return after - before


def lock10(corner, codes, settled):
    """Ten reference cycles of the whole PLL, started in lock with FB 20 ps late.

    A second run started on time gives the VCTL drift that the start leaves
    (the whole PLL runs a little off the frequency that the oscillator runs
    gave for this VCTL); the correction is the late run's change less it.
    """
    vdd = corner["vdd"]
    level = vdd / 2

    def deck_of(reference, cp_enable, stop, save_from, output="lock10"):
        return loop_deck(corner, codes, settled["vctl"], reference, cp_enable, stop, save_from,
                         output)

    delay, close, cpu_open = place_reference(corner, "lock10", deck_of, LOOP_VECTORS,
                                             settled["spacing"])
    stop = close + (LOCK_CYCLES + 1) * REF_PERIOD
    runs, cpu = {}, {}
    for name, shift in (("lock10_ontime", 0.0), ("lock10", STEP)):
        reference = reference_pwl(vdd, (delay - shift) % REF_PERIOD, stop)
        cpu[name] = spice_run(name, deck_of(reference, close, stop, 0.0, name), corner)
        runs[name] = lm.read_wrdata(os.path.join(corner["dir"], f"{name}.txt"), LOOP_VECTORS)

    changes = {}
    for name, wave in runs.items():
        fb_edges = lm.crossings(wave["time"], wave["fb"], level)
        window = fb_edges[fb_edges > close][:LOCK_CYCLES + 1]
        if window.size < LOCK_CYCLES + 1:
            raise BenchError(f"{window.size} feedback edges after closing in run {name}, "
                             f"{LOCK_CYCLES + 1} needed")
        changes[name] = vctl_change(wave, window)

    wave = runs["lock10"]
    oscillator = lm.crossings(wave["time"], wave["outp"] - wave["outn"], 0.0)
    oscillator = oscillator[(oscillator > window[0] - REF_PERIOD / 4)
                            & (oscillator < window[-1] + REF_PERIOD / 4)]
    errors, counts = lm.count_errors(window, oscillator, RATIO)
    power = -lm.average_power(wave["time"], vdd, wave["ivdd"], window[0], window[-1])

    # the logic samples the FB62 count on REF62 rising edges; both FB62 edges count
    ref62 = lm.crossings(wave["time"], wave["ref62"], level)
    fb62 = np.sort(np.concatenate((lm.crossings(wave["time"], wave["fb62"], level),
                                   lm.crossings(wave["time"], wave["fb62"], level, rising=False))))
    if ref62.size == 0 or fb62.size == 0:
        raise BenchError("no REF62 or FB62 edge in run lock10")
    clearance = float(np.min(np.abs(fb62[:, None] - ref62[None, :])))
    return {
        "count_errors": errors, "counts": counts, "power_mw": power * 1e3,
        "correction_mv": (changes["lock10"] - changes["lock10_ontime"]) * 1e3,
        "drift_mv": changes["lock10_ontime"] * 1e3, "clearance_ns": clearance * 1e9,
        "cpu": cpu_open + sum(cpu.values()), "length_ns": stop * 1e9,
        "ms_per_step": cpu["lock10"] / wave["time"].size * 1e3,
    }


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        corner = {
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except (KeyError, ValueError) as error:
        print(f"loop bench: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        codes = choose_codes(corner)
        codes["capacitance"], cpu_cap = vctl_capacitance(corner, codes["band"], codes["vctl"])
        print("run vco_band*, vco_sweep, vco_check: oscillator with its divider and converter "
              "loads, idle pump and filter on VCTL (schematic); run vco_cap: the same with VCTL "
              f"from a source; trap, TMAX {TMAX * 1e12:.1f} ps, {VCO_RUN * 1e9:.0f} ns a point")
        print(f"band = {codes['band']}")
        print(f"trim = {codes['trim']}")
        print(f"vctl_start_v = {codes['vctl']:.4f}")
        print(f"kvco_secant_mhz_per_v = {codes['kvco']:.2f}")
        print(f"kvco_tangent_mhz_per_v = {codes['tangent']:.2f}")
        print(f"vctl_cap_ff = {codes['capacitance'] * 1e15:.1f}")
        print(f"cpu_vco_s = {codes['cpu'] + cpu_cap:.1f}")
        sys.stdout.flush()

        settled = settle(corner, codes)
        print(f"run settle: oscillator and /32 behavioural, fitted to runs vco_sweep and vco_cap "
              f"of this corner; bias, PFD, pump and filter on transistors (schematic); "
              f"{settled['length_ns']:.0f} ns from loop closure with REF leading by "
              f"{PHASE_ERROR * 1e9:.1f} ns, trap, TMAX {TMAX_EDGE * 1e12:.0f} ps")
        print(f"settle_ns = {settled['settle_ns']:.1f}")
        print(f"hold_pp_ps = {settled['hold_pp_ps']:.2f}")
        print(f"static_spacing_ps = {settled['spacing'] * 1e12:.2f}")
        print(f"vctl_lock_v = {settled['vctl']:.4f}")
        print(f"cpu_settle_s = {settled['cpu']:.1f}")
        sys.stdout.flush()

        locked = lock10(corner, codes, settled)
        print(f"run lock10: whole PLL on transistors (schematic with wire loads, spine loads), "
              f"started in lock at run settle's VCTL with FB {STEP * 1e12:.0f} ps late, "
              f"{locked['length_ns']:.0f} ns of which the last {LOCK_CYCLES} reference cycles "
              f"are measured, trap, TMAX {TMAX * 1e12:.1f} ps; run lock10_ontime: the same "
              f"with FB on time, whose VCTL drift is taken off the correction")
        print(f"count_errors = {locked['count_errors']}")
        print(f"power_mw = {locked['power_mw']:.2f}")
        print(f"correction_mv = {locked['correction_mv']:.3f}")
        print(f"drift_mv = {locked['drift_mv']:.3f}")
        print(f"fb62_clearance_ns = {locked['clearance_ns']:.3f}")
        print(f"cpu_lock10_s = {locked['cpu']:.1f}")
        print(f"ms_per_step = {locked['ms_per_step']:.2f}")
    except (BenchError, lm.MeasureError) as error:
        sys.stdout.flush()
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
