#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py    oscillator bank, tuning and swing with real loads
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import spice  # noqa: E402

BANDS = 16
V_LOW_RATIO = 0.40
V_HIGH_RATIO = 0.80
LOCK_OFFSETS = (0.09, 0.26, 0.43, 0.60)
F_TARGET = 4.000e9
BAND_MARGIN = 20e6
BANK_LOW = 3.90e9
BANK_HIGH = 4.10e9

TMAX = 1.0 / (50 * F_TARGET)
# Eight cycles from the running start move a band's rate by under 1 MHz
# against sixteen and take 40 % less CPU.
CYCLES = 8
SETTLE = 0.2e-9
# run length from the probe's rate, about 1.1 % a band, less 4 % for V_H
BAND_SLOPE = 0.011
RATE_MARGIN = 0.96
PROBE_RUN = 2.5e-9
PROBE_CYCLES = 4
PROBE_BAND = 8

# Coil values of spice/coil.spice, used only to place the start state
COIL_HENRY = 2.0e-9
COIL_OHM = 3.6
START_CM = 0.55
START_SWING = 0.4


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Deck
# ==============================================================================

def oscillator_deck(points, vdd, prefix, start):
    """Oscillator with its divider, the converters on the phases, and VCTL
    fed through 1 Mohm into the idle pump and the unpowered filter.

    Each point starts at a zero crossing of the running tank: the tank sits
    at its common mode and the coil carries its peak current, which a small
    differential start voltage sets through the winding resistance.
    """
    cm, swing, rate = start
    peak_current = 2 * swing / (2 * np.pi * rate * COIL_HENRY)
    offset = peak_current * COIL_OHM / 2
    body = [
        f"Vdd vdd 0 {vdd:.4f}",
        f"Vosc vdd_osc 0 {vdd:.4f}",
        "Vpd pd 0 0",
        "Xbias vdd 0 pd ib_vco ib_div iref_cp bias",
        "",
        "* control node",
        f"Vvctl vctl_set 0 {points[0][1]:.5f}",
        "Rvctl vctl_set vctl 1meg",
        f"Vhigh high 0 {vdd:.4f}",
        "Vrate rate 0 0",
        "Xcp vdd 0 0 high 0 high high 0 0 0 0 iref_cp vctl rate cp",
        "Xlpf vdd 0 vctl 0 0 lpf",
        "Cw_vctl vctl 0 15f",
        "",
        "* band code from the logic",
    ]
    for bit in range(4):
        body.append(f"Vband{bit} band{bit}_drive 0 0")
        body.append(f"Rband{bit} band{bit}_drive band{bit} 100")
    body += [
        "",
        "* oscillator and its loads, wire loads as in the top level",
        "Xvco vdd_osc 0 ct outp outn vctl band3 band2 band1 band0 ib_vco vco",
        "Xcoil outp outn ct 0 coil",
        "Xdiv vdd 0 outp outn ph_i ph_ib ph_q ph_qb d2p d2n ib_div quaddiv",
        "Xc0 vdd 0 ph_i ph_ib cmos_i cml2cmos",
        "Xc1 vdd 0 ph_ib ph_i cmos_ib cml2cmos",
        "Xc2 vdd 0 ph_q ph_qb cmos_q cml2cmos",
        "Xc3 vdd 0 ph_qb ph_q cmos_qb cml2cmos",
        "Xc4 vdd 0 d2p d2n cmos_d2 cml2cmos",
        "Cw_outp outp 0 12f",
        "Cw_outn outn 0 12f",
    ]
    for net, farad in (("ph_i", 8), ("ph_ib", 8), ("ph_q", 8), ("ph_qb", 8), ("d2p", 5),
                       ("d2n", 5), ("cmos_i", 5), ("cmos_ib", 5), ("cmos_q", 5),
                       ("cmos_qb", 5), ("cmos_d2", 5)):
        body.append(f"Cw_{net} {net} 0 {farad}f")
    body += [
        "",
        "* running start; the divider gets the kick that mismatch gives it in silicon",
        f".ic v(outp)={cm + offset:.4f} v(outn)={cm - offset:.4f} v(ph_i)=1.29 v(ph_ib)=1.27",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
    ]
    for index, (band, vctl, stop) in enumerate(points):
        for bit in range(4):
            body.append(f"alter vband{bit} dc={((band >> bit) & 1) * vdd:.4f}")
        body.append(f"alter vvctl dc={vctl:.5f}")
        body.append(f"tran 1p {stop:.4e} 0 {TMAX:.4e}")
        body.append(f"wrdata {prefix}{index}.txt v(outp) v(outn) i(vosc)")
        body.append("destroy all")
    body += [".endc", ""]
    return "\n".join(body)


def run_length(band, start):
    rate = start[2] * (1 + BAND_SLOPE * (band - PROBE_BAND)) * RATE_MARGIN
    return SETTLE + (CYCLES + 1.3) / rate


def run_points(name, points, corner, start, cycles=CYCLES):
    _, cpu = spice.run(name, oscillator_deck(points, corner["vdd"], f"{name}_", start), corner)
    results = []
    for index in range(len(points)):
        wave = measure.read_wrdata(os.path.join(corner["dir"], f"{name}_{index}.txt"),
                                   ["outp", "outn", "iosc"])
        time = wave["time"]
        difference = wave["outp"] - wave["outn"]
        rate = measure.frequency(time, difference, 0.0, cycles)
        window = (measure.crossings(time, difference, 0.0)[-cycles - 1], time[-1])
        swing = None
        for side in ("outp", "outn"):
            low, high = measure.value_range(time, wave[side], *window)
            swing = (high - low) / 2 if swing is None else min(swing, (high - low) / 2)
        cm = (measure.mean_over(time, wave["outp"], *window)
              + measure.mean_over(time, wave["outn"], *window)) / 2
        power = -measure.average_power(time, corner["vdd"], wave["iosc"], *window)
        results.append({"f": rate, "swing": swing, "cm": cm, "power": power})
    return results, cpu


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        corner = spice.corner()
    except spice.SpiceError as error:
        print(f"vco bench: environment incomplete: {error}", file=sys.stderr)
        return 2
    vdd = corner["vdd"]
    v_low, v_high = V_LOW_RATIO * vdd, V_HIGH_RATIO * vdd
    # "ends" runs bands 0 and 15 alone, the shortest form for the crossings
    quick = len(sys.argv) > 1 and sys.argv[1] == "ends"

    try:
        # running state of this corner
        start = (START_CM, START_SWING, F_TARGET)
        probe, cpu_probe = run_points("vco_probe", [(PROBE_BAND, 0.5 * vdd, PROBE_RUN)], corner,
                                      start, PROBE_CYCLES)
        start = (probe[0]["cm"], probe[0]["swing"], probe[0]["f"])
        print(f"run vco_probe: band {PROBE_BAND} at VCTL = VDD/2, {PROBE_RUN * 1e9:.1f} ns "
              f"from a zero crossing of the running tank ({netlist.label()})")
        print(f"cm_v = {start[0]:.4f}")
        print(f"osc_power_mw = {probe[0]['power'] * 1e3:.3f}")
        print(f"cpu_vco_probe_s = {cpu_probe:.1f}")
        sys.stdout.flush()

        # every band at both presets
        bands = [0, BANDS - 1] if quick else list(range(BANDS))
        points = [(band, vctl, run_length(band, start)) for band in bands
                  for vctl in (v_low, v_high)]
        bank, cpu_bank = run_points("vco_bank", points, corner, start)
        top = np.array([bank[2 * k]["f"] for k in range(len(bands))])
        bottom = np.array([bank[2 * k + 1]["f"] for k in range(len(bands))])
        swings = [point["swing"] for point in bank]
        print(f"run vco_bank: bands {bands[0]} to {bands[-1]} at V_L and V_H with the divider, "
              f"converters, idle pump and filter as loads ({netlist.label()}); each point starts "
              f"from the running tank, the last {CYCLES} cycles of at least {CYCLES + 1}, trap, "
              f"TMAX {TMAX * 1e12:.1f} ps")
        for k, band in enumerate(bands):
            print(f"band {band:2d}: {top[k] / 1e9:.4f} GHz at V_L, {bottom[k] / 1e9:.4f} GHz at V_H,"
                  f" swing {bank[2 * k]['swing']:.3f} V and {bank[2 * k + 1]['swing']:.3f} V a side")
        rising = [band for k, band in enumerate(bands) if top[k] <= bottom[k]]
        if rising:
            raise BenchError(f"frequency does not fall from V_L to V_H in bands {rising}")
        f_low, f_high = float(np.min(bottom)), float(np.max(top))
        print(f"f_low_ghz = {f_low / 1e9:.4f}")
        print(f"f_high_ghz = {f_high / 1e9:.4f}")
        print(f"f_low_margin_mhz = {(BANK_LOW - f_low) / 1e6:.1f}")
        print(f"f_high_margin_mhz = {(f_high - BANK_HIGH) / 1e6:.1f}")
        if not quick:
            overlap, pairs = measure.band_overlap_pct(top, bottom)
            print(f"overlap_min_pct = {overlap:.1f}")
            print(f"overlap_min_pair = {int(np.argmin(pairs))}")
        secants = [measure.tangent([v_low, v_high], [top[k], bottom[k]], 0.5 * (v_low + v_high))
                   for k in range(len(bands))]
        slopes = [abs(secant) / 1e6 for secant in secants]
        print(f"kvco_secant_min_mhz_v = {min(slopes):.1f}")
        print(f"kvco_secant_max_mhz_v = {max(slopes):.1f}")
        print(f"kvco_spread = {max(slopes) / min(slopes):.3f}")
        print(f"swing_min_v = {min(swings):.3f}")
        print(f"swing_min_band = {bands[int(np.argmin(swings)) // 2]}")
        print(f"cpu_vco_bank_s = {cpu_bank:.1f}")
        sys.stdout.flush()
        if quick:
            return 0

        # lock span of the band the calibration picks
        passing = [band for band in bands if top[band] >= F_TARGET + BAND_MARGIN]
        band = passing[0] if passing else BANDS - 1
        inside = [v_low + offset for offset in LOCK_OFFSETS]
        span, cpu_span = run_points("vco_span", [(band, vctl, run_length(band, start))
                                                 for vctl in inside], corner, start)
        grid = [v_low] + inside + [v_high]
        rates = [top[band]] + [point["f"] for point in span] + [bottom[band]]
        secant = measure.tangent([v_low, v_high], [rates[0], rates[-1]], 0.5 * (v_low + v_high))
        low, high = v_low + LOCK_OFFSETS[0], v_low + LOCK_OFFSETS[-1]
        tangents = [abs(measure.tangent(grid, rates, 0.5 * (grid[k] + grid[k + 1]))) / 1e6
                    for k in range(1, len(grid) - 2)]
        print(f"run vco_span: band {band}, the lowest whose V_L frequency clears "
              f"{(F_TARGET + BAND_MARGIN) / 1e9:.3f} GHz, at {len(inside)} points from V_L + 0.09 V "
              "to V_L + 0.60 V with its presets from run vco_bank, loads and start as there")
        print(f"span_band = {band}")
        print(f"kvco_secant_mhz_v = {abs(secant) / 1e6:.1f}")
        print(f"kvco_tangent_min_mhz_v = {min(tangents):.1f}")
        print(f"kvco_tangent_max_mhz_v = {max(tangents):.1f}")
        print(f"kvco_lin_pct = {measure.linearity_pct(grid, rates, low, high, secant):.2f}")
        print(f"cpu_vco_span_s = {cpu_span:.1f}")
        print(f"cpu_vco_s = {cpu_probe + cpu_bank + cpu_span:.1f}")
    except (BenchError, spice.SpiceError, measure.MeasureError) as error:
        sys.stdout.flush()
        print(f"vco bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
