#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divider.py    1:4 divider window and free-running rate
# ------------------------------------------------------------------------------
"""Divider bench, run once for each corner by sign-off.

Reads SIGNOFF_HEADER and SIGNOFF_NETLIST, works in SIGNOFF_DIR and prints
its figures as 'name = value' lines.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import netlist  # noqa: E402
import spice  # noqa: E402

F_CENTRE = 4.0e9
CHECKED = (3.4e9, 4.6e9)
SWEEP = np.array([2.6e9, 3.0e9, 3.4e9, 3.6e9, 3.8e9, 4.0e9, 4.2e9, 4.4e9, 4.6e9, 5.0e9, 5.4e9])

V_LOW_RATIO = 0.40
V_HIGH_RATIO = 0.80
# band 0 holds the most capacitance and switch loss, so the least swing
SWING_POINTS = [(0, V_LOW_RATIO), (0, V_HIGH_RATIO)]
SWING_RUN = 10e-9
SWING_WINDOW = 2e-9
TANK_KICK = 0.02
F_TANK = 4.0e9

SOURCE_OHM = 50
SETTLE_CYCLES = 12
COUNT_CYCLES = 32
STEPS_PER_CYCLE = 50

# The first stage can ring for about 10 ns after the clock has gone before it
# settles, so the rate is read only after 24 ns.
FREE_RUN = 30e-9
FREE_DECAY = 1e9
FREE_CYCLES = 4
FREE_WINDOW = 6e-9
FREE_SWING = 0.2
FREE_PHASES = ["i", "ib", "q", "qb"]


# ==============================================================================
# Deck parts
# ==============================================================================

def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale",
                      "option method=trap"] + lines + [".endc", ""])


def supply(vdd):
    """Supply, bias block and the bias outputs that this bench leaves unused."""
    return [
        f"Vdd vdd 0 {vdd:.4f}",
        "Vpd pd 0 0",
        "Xbias vdd 0 pd ib_vco ib_div iref_cp bias",
        "* pump reference into a diode as in the pump",
        "Xpark_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
        "ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]


def phase_generator(clock_p, clock_n, divider_supply="vdd", converter_supply="vdd",
                    bias="ib_div"):
    """Divider and converters with the wire loads of the top level.

    The divider and the four phase converters can be given supply nets of
    their own, and the divider its own bias net, so that their currents can be
    read apart. The D2 converter stays on vdd.
    """
    div, c2c = divider_supply, converter_supply
    return [
        f"Xdiv {div} 0 {clock_p} {clock_n} ph_i ph_ib ph_q ph_qb d2p d2n {bias} quaddiv",
        f"Xc2c_i  {c2c} 0 ph_i  ph_ib cmos_i  cml2cmos",
        f"Xc2c_ib {c2c} 0 ph_ib ph_i  cmos_ib cml2cmos",
        f"Xc2c_q  {c2c} 0 ph_q  ph_qb cmos_q  cml2cmos",
        f"Xc2c_qb {c2c} 0 ph_qb ph_q  cmos_qb cml2cmos",
        "Xc2c_d2 vdd 0 d2p   d2n   d2      cml2cmos",
        "* converter wire loads as in the top level",
        "Cw_ci    cmos_i  0 5f",
        "Cw_cib   cmos_ib 0 5f",
        "Cw_cq    cmos_q  0 5f",
        "Cw_cqb   cmos_qb 0 5f",
        "Cw_d2    d2    0 5f",
    ]


def spine_inputs():
    """Gate load of a spine buffer on each phase converter."""
    lines = ["* spine buffer input, about 40 fF with its Miller share"]
    for phase in ("i", "ib", "q", "qb"):
        lines.append(f"Xspine_{phase} cmos_{phase} 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4")
    return lines


SPINE_PHASES = ("i", "q", "ib", "qb")


def spine_phases(vdd, swing, common, rate, supplies=None):
    """Divider, converters and spine buffers into their spine loads, clocked
    by a differential sine through the source impedance and wire of the tank.

    supplies, if given, names the supply nets of the divider, the converters
    and the spine buffers, and the divider's bias net, under the keys divider,
    converters, spine and bias.
    """
    supplies = supplies or {}
    spine = supplies.get("spine", "vdd")
    body = supply(vdd) + [
        "Xpark_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 "
        "ad=1.45 as=1.45 pd=10.58 ps=10.58",
        f"Vckp source_p 0 dc {common:.4f} sin({common:.4f} {swing:.4f} {rate:.4e})",
        f"Vckn source_n 0 dc {common:.4f} sin({common:.4f} {-swing:.4f} {rate:.4e})",
        f"Rckp source_p ckp {SOURCE_OHM}",
        f"Rckn source_n ckn {SOURCE_OHM}",
        "Cw_outp ckp 0 12f",
        "Cw_outn ckn 0 12f",
    ] + phase_generator("ckp", "ckn", supplies.get("divider", "vdd"),
                        supplies.get("converters", "vdd"), supplies.get("bias", "ib_div")) + [
        "* first TSPC stage on D2",
        "Xtspc d2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        "* spine buffers, 500 um of metal 4 into 200 fF at the far end",
    ]
    for phase in SPINE_PHASES:
        body += [
            f"Xbuf_{phase} {spine} 0 cmos_{phase} spine_{phase} spinebuf",
            f"Rspine_{phase} spine_{phase} far_{phase} sky130_fd_pr__res_generic_m4 w=1 l=500",
            f"Xspine_{phase} far_{phase} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        ]
    body += [
        "* kick: a symmetric netlist holds the balanced state that mismatch breaks",
        ".ic v(ph_i)=1.29 v(ph_ib)=1.27",
    ]
    return body


def feedback_stages(rate=0.0):
    """Feedback divider and the FB62 stage as in the top level, RATE from source
    Vrate at the given level (0 V, the 125 MHz mode, unless told)."""
    return [
        f"Vrate rate 0 {rate:.4f}",
        "Xfb45 vdd 0 d2    rate div45 tspc_div45",
        "Xfb2  vdd 0 div45 fb   fbb   tspc_div2",
        "Xfb62 vdd 0 fbb   fb62 fb62b tspc_div2",
        "Cw_div45 div45 0 3f",
        "Cw_fb    fb    0 8f",
        "Cw_fbb   fbb   0 3f",
        "Cw_fb62  fb62  0 5f",
    ]


# ==============================================================================
# Oscillator swing
# ==============================================================================

def swing_deck(corner, points=SWING_POINTS):
    vdd = corner["vdd"]
    body = supply(vdd) + [
        "Vvctl vctl 0 0.9",
        "Vband0 band0 0 0",
        "Vband1 band1 0 0",
        "Vband2 band2 0 0",
        "Vband3 band3 0 0",
        "Xvco vdd 0 ct outp outn vctl band3 band2 band1 band0 ib_vco vco",
        "Xcoil outp outn ct 0 coil",
        "Cw_outp outp 0 12f",
        "Cw_outn outn 0 12f",
    ] + phase_generator("outp", "outn") + spine_inputs() + [
        "* The kick is small because the coil shorts it at the operating point.",
        f".ic v(outp)={0.6 + TANK_KICK:.3f} v(outn)={0.6 - TANK_KICK:.3f}",
        "+ v(ph_i)=1.29 v(ph_ib)=1.27",
    ]
    lines = []
    for index, (band, ratio) in enumerate(points):
        for bit in range(4):
            lines.append(f"alter vband{bit} dc={((band >> bit) & 1) * vdd:.4f}")
        lines.append(f"alter vvctl dc={ratio * vdd:.5f}")
        lines.append(f"tran 1p {SWING_RUN:.4e} 0 {1 / (STEPS_PER_CYCLE * F_TANK):.4e}")
        lines.append(f"wrdata swing_{index}.txt v(outp) v(outn)")
        lines.append("destroy all")
    return "\n".join(body) + "\n" + control(lines)


def tank_swing(corner, points=SWING_POINTS):
    """Smallest swing a side over the band and preset corners, with its common mode."""
    _, cpu = spice.run("swing", swing_deck(corner, points), corner)
    found = []
    for index, (band, ratio) in enumerate(points):
        wave = measure.read_wrdata(os.path.join(corner["dir"], f"swing_{index}.txt"),
                                   ["outp", "outn"])
        tank = measure.tank_swing(wave["time"], wave["outp"], wave["outn"], SWING_WINDOW, 4)
        found.append(dict(tank, band=band, vctl=ratio * corner["vdd"]))
    smallest = min(found, key=lambda point: point["swing"])
    return smallest, found, cpu


# ==============================================================================
# Divider sweep
# ==============================================================================

def sweep_deck(corner, swing, common):
    vdd = corner["vdd"]
    body = supply(vdd) + [
        "* oscillator bias output into its own input diode",
        "Xpark_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 "
        "ad=1.45 as=1.45 pd=10.58 ps=10.58",
        f"Vckp source_p 0 dc {common:.4f} sin({common:.4f} {swing:.4f} {F_CENTRE:.4e})",
        f"Vckn source_n 0 dc {common:.4f} sin({common:.4f} {-swing:.4f} {F_CENTRE:.4e})",
        f"Rckp source_p ckp {SOURCE_OHM}",
        f"Rckn source_n ckn {SOURCE_OHM}",
        "Cw_outp ckp 0 12f",
        "Cw_outn ckn 0 12f",
    ] + phase_generator("ckp", "ckn") + spine_inputs() + feedback_stages() + [
        "* kick: a symmetric netlist holds the balanced state that mismatch breaks",
        ".ic v(ph_i)=1.29 v(ph_ib)=1.27",
    ]
    vectors = ("v(source_p) v(source_n) v(ckp) v(ph_i) v(ph_ib) v(ph_q) v(ph_qb) v(d2p) v(d2n) "
               "v(d2)")
    lines = []
    for index, rate in enumerate(SWEEP):
        stop = (SETTLE_CYCLES + COUNT_CYCLES) / rate
        lines.append(f"alter @vckp[sin] = [ {common:.4f} {swing:.4f} {rate:.4e} ]")
        lines.append(f"alter @vckn[sin] = [ {common:.4f} {-swing:.4f} {rate:.4e} ]")
        lines.append(f"tran 1p {stop:.4e} 0 {1 / (STEPS_PER_CYCLE * rate):.4e}")
        lines.append(f"wrdata sweep_{index}.txt {vectors}")
        lines.append("destroy all")
    # The clock dies away as a stopping tank would. Started from a running
    # divider, the stage can free-run where a small kick would settle.
    for side, sign in (("p", 1), ("n", -1)):
        lines.append(f"alter @vck{side}[sin] = [ {common:.4f} {sign * swing:.4f} "
                     f"{F_CENTRE:.4e} 0 {FREE_DECAY:.4e} ]")
    lines.append(f"tran 1p {FREE_RUN:.4e} 0 {1 / (STEPS_PER_CYCLE * F_CENTRE):.4e}")
    lines.append("wrdata free.txt v(ph_i) v(ph_ib) v(ph_q) v(ph_qb)")
    return "\n".join(body) + "\n" + control(lines)


SWEEP_VECTORS = ["source_p", "source_n", "ckp", "i", "ib", "q", "qb", "d2p", "d2n", "d2"]


def divider_sweep(corner, swing, common):
    _, cpu = spice.run("sweep", sweep_deck(corner, swing, common), corner)
    results = []
    for index, rate in enumerate(SWEEP):
        wave = measure.read_wrdata(os.path.join(corner["dir"], f"sweep_{index}.txt"),
                                   SWEEP_VECTORS)
        time = wave["time"]
        drive = (wave["source_p"], wave["source_n"])
        errors = measure.divider_miscounts(time, drive, (wave["i"], wave["ib"]),
                                           (wave["q"], wave["qb"]), (wave["d2p"], wave["d2n"]),
                                           rate, SETTLE_CYCLES, COUNT_CYCLES)
        errors["cmos_d2"] = measure.output_miscounts(time, drive, wave["d2"], corner["vdd"] / 2,
                                                     4, rate, SETTLE_CYCLES, COUNT_CYCLES)
        delivered = None
        if rate == F_CENTRE:
            start = SETTLE_CYCLES / rate
            low, high = measure.value_range(time, wave["ckp"], start, time[-1])
            delivered = (high - low) / 2
        results.append({"rate": rate, "errors": errors, "delivered": delivered})

    return results, cpu


def free_rate(corner):
    """Rate of the first stage with the clock stopped, or None if it holds a state,
    with each phase's mean over the last window."""
    wave = measure.read_wrdata(os.path.join(corner["dir"], "free.txt"), FREE_PHASES)
    time = wave["time"]
    levels = {phase: measure.mean_over(time, wave[phase], time[-1] - FREE_WINDOW, time[-1])
              for phase in FREE_PHASES}
    rate = measure.free_rate(time, wave["i"] - wave["ib"], 0.0, FREE_WINDOW, FREE_SWING,
                             FREE_CYCLES)
    return rate, levels


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        corner = spice.corner()
    except spice.SpiceError as error:
        print(f"divider bench: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        smallest, points, cpu_swing = tank_swing(corner)
        print("run swing: oscillator with its divider, converter and wire loads, VCTL held "
              f"at V_L and V_H in band 0 ({netlist.label()}); trap, "
              f"{SWING_RUN * 1e9:.0f} ns a point, swing over the last "
              f"{SWING_WINDOW * 1e9:.0f} ns")
        for point in points:
            print(f"swing_band{point['band']}_{point['vctl']:.3f}v_v = {point['swing']:.4f}   "
                  f"(common mode {point['common']:.4f} V, {point['frequency'] / 1e9:.4f} GHz)")
        print(f"tank_swing_v = {smallest['swing']:.4f}")
        print(f"tank_cm_v = {smallest['common']:.4f}")
        print(f"cpu_swing_s = {cpu_swing:.1f}")
        sys.stdout.flush()

        results, cpu_sweep = divider_sweep(corner, smallest["swing"], smallest["common"])
        print(f"run sweep: divider with converters, TSPC stages and wire loads ({netlist.label()}), "
              f"driven by a differential sine of {smallest['swing']:.4f} V a side on "
              f"{smallest['common']:.4f} V through {SOURCE_OHM} ohm a side; "
              f"{COUNT_CYCLES} input periods counted after {SETTLE_CYCLES}, trap, "
              f"TMAX 1/{STEPS_PER_CYCLE} of the input period; free run with the 4 GHz sine "
              f"decaying with a {1e9 / FREE_DECAY:.0f} ns time constant, rate over the last "
              f"{FREE_CYCLES} periods of {FREE_RUN * 1e9:.0f} ns")
        passed = []
        for result in results:
            errors = result["errors"]
            good = all(value == 0 for value in errors.values())
            passed.append(good)
            extra = ""
            if result["delivered"] is not None:
                extra = f", {result['delivered']:.4f} V a side at the divider pins"
            print(f"  {result['rate'] / 1e9:.1f} GHz: miscounts I {errors['i']}, "
                  f"Q {errors['q']}, D2 {errors['d2']}, converted D2 {errors['cmos_d2']}"
                  f"{extra}")
        floor, ceiling = measure.contiguous_window(SWEEP, np.array(passed, dtype=np.int32),
                                                   F_CENTRE)
        inside = [result for result in results
                  if CHECKED[0] - 1e6 <= result["rate"] <= CHECKED[1] + 1e6]
        print(f"f_floor_ghz = {floor / 1e9:.2f}")
        print(f"f_ceiling_ghz = {ceiling / 1e9:.2f}")
        if floor <= SWEEP[0] or ceiling >= SWEEP[-1]:
            print(f"note: the window reaches the end of the swept "
                  f"{SWEEP[0] / 1e9:.1f} to {SWEEP[-1] / 1e9:.1f} GHz")
        print(f"miscounts_in_band = {sum(sum(r['errors'].values()) for r in inside)}")
        sys.stdout.flush()
        free, levels = free_rate(corner)
        held = ", ".join(f"{phase.upper()} {levels[phase]:.3f} V" for phase in FREE_PHASES)
        if free is None:
            print("note: with the clock stopped the first stage settles to a static state, "
                  "so f_free_ghz is printed as 0")
            print(f"note: held state, means over the last {FREE_WINDOW * 1e9:.0f} ns: {held}")
            print("f_free_ghz = 0")
        else:
            print(f"f_free_ghz = {2 * free / 1e9:.3f}")
        print(f"cpu_sweep_s = {cpu_sweep:.1f}")
    except (spice.SpiceError, measure.MeasureError) as error:
        sys.stdout.flush()
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
