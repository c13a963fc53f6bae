#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spine.py    phase generator figures at the spine loads
# ------------------------------------------------------------------------------
"""Spine bench, run once for each corner by sign-off.

Reads SIGNOFF_HEADER and SIGNOFF_NETLIST, works in SIGNOFF_DIR and prints
its figures as 'name = value' lines.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider as bench  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402
import noise  # noqa: E402
import spice  # noqa: E402

F_INPUT         = 4.0e9
PERIOD          = 2 / F_INPUT
PHASES          = bench.SPINE_PHASES

RUN             = 8e-9
MEASURED        = 3e-9
STEPS_PER_CYCLE = 200

SUPPLIES = {"divider": "vdd_div", "converters": "vdd_c2c", "spine": "vdd_spine",
            "bias": "ib_div_pin"}

# Jitter bands: every edge, flicker from 10 kHz and white up to half the 2 GHz
# edge rate; and the band of the specification's integrated jitter
EDGE_RATE  = F_INPUT / 2
BAND       = (1e4, EDGE_RATE / 2)
LOOP_BAND  = (1e4, 62.5e6)
LOW_SHARE  = noise.LOW_SHARE
HIGH_SHARE = noise.HIGH_SHARE


# ==============================================================================
# Edge stages
# ==============================================================================

# Stages of a phase's rising far-end edge: (noise kind of noise.py or "wire",
# nodes of the four phases, rising). The clock node of the master latch drives
# I and IB, that of the slave Q and QB. Each stage takes the slowest edge over
# its nodes, so the estimate bounds every phase.
STAGES = [
    ("div_clock",    ["xdiv.clockm", "xdiv.clocks"],                 False),
    ("div_latch",    [f"ph_{phase}" for phase in PHASES],            True),
    ("c2c_first",    [f"xc2c_{phase}.amp_n" for phase in PHASES],    True),
    ("c2c_second",   [f"xc2c_{phase}.mid_n" for phase in PHASES],    False),
    ("c2c_output",   [f"cmos_{phase}" for phase in PHASES],          True),
    ("spine_first",  [f"xbuf_{phase}.mid" for phase in PHASES],      False),
    ("spine_output", [f"spine_{phase}" for phase in PHASES],         True),
    ("wire",         [f"far_{phase}" for phase in PHASES],           True),
]

# held levels of the CML stages: name -> (node, take the high end)
LEVELS = {
    "gatep_high": ("xdiv.gatep", True),
    "clockm_low": ("xdiv.clockm", False),
    "q_low":      ("ph_q", False),
    "gate_n_low": ("xc2c_i.gate_n", False),
}

# noise kind -> node whose mid-swing holds the stage's output
MIDDLES = {"div_clock": "xdiv.clockm", "div_latch": "ph_i", "c2c_first": "xc2c_i.amp_n",
           "c2c_second": "xc2c_i.mid_n", "c2c_output": "cmos_i", "spine_first": "xbuf_i.mid",
           "spine_output": "spine_i", "wire": "far_i"}

NODES = sorted({node for _, nodes, _ in STAGES for node in nodes}
               | {node for node, _ in LEVELS.values()})
CURRENTS = ["divider", "bias", "converters", "spine", "total"]


# ==============================================================================
# Decks
# ==============================================================================

def spine_deck(corner, swing, common):
    vdd = corner["vdd"]
    body = bench.spine_phases(vdd, swing, common, F_INPUT, SUPPLIES)
    body += [
        "* separate supplies so that each part's current is read alone",
        f"Vdd_div vdd_div 0 {vdd:.4f}",
        f"Vdd_c2c vdd_c2c 0 {vdd:.4f}",
        f"Vdd_spine vdd_spine 0 {vdd:.4f}",
        "Vsense_bias ib_div ib_div_pin 0",
    ]
    lines = [
        f"tran 1p {RUN:.4e} 0 {1 / (STEPS_PER_CYCLE * F_INPUT):.4e}",
        "wrdata spine_nodes.txt " + " ".join(f"v({node})" for node in NODES),
        "* supply currents drawn, one vector each",
        "let drawn_divider = 0 - i(vdd_div)",
        "let drawn_bias = i(vsense_bias)",
        "let drawn_converters = 0 - i(vdd_c2c)",
        "let drawn_spine = 0 - i(vdd_spine)",
        "let drawn_total = drawn_divider + drawn_bias + drawn_converters + drawn_spine",
        "wrdata spine_currents.txt " + " ".join(f"drawn_{part}" for part in CURRENTS),
    ]
    return "\n".join(body) + "\n" + bench.control(lines)


def wire_deck(corner, middle):
    """Spine buffer driving high into its wire, the far end held at mid-swing."""
    vdd = corner["vdd"]
    return "\n".join([
        f"Vdd vdd 0 {vdd:.4f}",
        f"Vin in 0 {vdd:.4f}",
        "Vnoise noise_in 0 0 ac 1",
        "Rnoise noise_in 0 1k",
        "Xbuf vdd 0 in near spinebuf",
        "Rspine near far sky130_fd_pr__res_generic_m4 w=1 l=500",
        f"Vmiddle middle 0 {middle:.5f}",
        "Vsense far middle 0",
        "Hsense sense 0 Vsense 1",
        ".options sparse",
        ".control",
        "set wr_singlescale",
        "dc vnoise 0 0.001 0.001",
        "wrdata noise_wire_drive.txt i(vsense)",
        "destroy all",
        f"noise v(sense) vnoise {noise.EDGE_SWEEP}",
        "setplot noise1",
        "wrdata noise_wire.txt onoise_spectrum",
        ".endc",
        "",
    ])


# ==============================================================================
# Runs
# ==============================================================================

def transient(corner, swing, common):
    _, cpu = spice.run("spine_tran", spine_deck(corner, swing, common), corner)
    nodes = measure.read_wrdata(os.path.join(corner["dir"], "spine_nodes.txt"), NODES)
    currents = measure.read_wrdata(os.path.join(corner["dir"], "spine_currents.txt"), CURRENTS)
    return nodes, currents, cpu


def stage_sources(corner, nodes, start):
    """Noise current and drive of every stage kind, held at the run's levels."""
    time = nodes["time"]
    ranges = {node: measure.value_range(time, nodes[node], start, time[-1]) for node in NODES}
    levels = {name: ranges[node][1 if high else 0] for name, (node, high) in LEVELS.items()}
    middles = {kind: sum(ranges[node]) / 2 for kind, node in MIDDLES.items()}

    folder = os.path.join(corner["dir"], "noise")
    os.makedirs(folder, exist_ok=True)
    held = dict(corner, folder=folder)
    codes = {"band": 0, "trim": 0, "vctl": 0.0}
    kinds = [kind for kind, _, _ in STAGES if kind != "wire"]
    sources, cpu = noise.stage_noise(held, codes, levels, middles, kinds)

    cpu += noise.spice_run("noise_wire", wire_deck(held, middles["wire"]), held)
    drive = noise.wave(held, "noise_wire_drive.txt", ["drive"])["drive"]
    spectrum = noise.wave(held, "noise_wire.txt", ["density"])
    sources["wire"] = {"drive_amp": abs(float(drive[0])), "offset_hz": spectrum["time"],
                       "current_a_per_rthz": spectrum["density"]}
    return sources, cpu


def added_jitter(nodes, sources, start, band):
    time = nodes["time"]
    result = []
    for kind, stage_nodes, rising in STAGES:
        transition = measure.slowest_transition(time, [nodes[node] for node in stage_nodes],
                                                start, rising, LOW_SHARE, HIGH_SHARE)
        source = sources[kind]
        jitter = measure.stage_jitter(source["offset_hz"], source["current_a_per_rthz"],
                                      transition, HIGH_SHARE - LOW_SHARE, source["drive_amp"],
                                      EDGE_RATE, *band)
        result.append((kind, transition, source["drive_amp"], jitter))
    total = measure.root_sum_square([jitter for _, _, _, jitter in result])
    return result, total


# ==============================================================================
# Main
# ==============================================================================

def main():
    try:
        corner = spice.corner()
    except spice.SpiceError as error:
        print(f"spine bench: environment incomplete: {error}", file=sys.stderr)
        return 2

    origin = netlist.label()
    cpu = {}
    try:
        # smallest tank swing at this corner, as the divider bench finds it
        smallest, points, cpu["swing"] = bench.tank_swing(corner)
        swing, common = smallest["swing"], smallest["common"]
        print("run swing: oscillator with its divider, converter and wire loads, VCTL held "
              f"at V_L and V_H in band 0 ({origin}); trap, {bench.SWING_RUN * 1e9:.0f} ns a "
              f"point, swing over the last {bench.SWING_WINDOW * 1e9:.0f} ns")
        for point in points:
            print(f"  band {point['band']} at {point['vctl']:.3f} V: {point['swing']:.4f} V a "
                  f"side on {point['common']:.4f} V, {point['frequency'] / 1e9:.4f} GHz")
        print(f"tank_swing_v = {swing:.4f}")
        print(f"cpu_swing_s = {cpu['swing']:.1f}")
        sys.stdout.flush()

        # spine transient
        nodes, currents, cpu["spine_tran"] = transient(corner, swing, common)
        print(f"run spine_tran: divider, converters and spine buffers ({origin}) into 500 um "
              f"of metal 4 and 200 fF a phase, driven at {F_INPUT / 1e9:.1f} GHz by a "
              f"differential sine of {swing:.4f} V a side on {common:.4f} V (run swing) through "
              f"{bench.SOURCE_OHM} ohm a side; last {MEASURED * 1e9:.0f} ns of "
              f"{RUN * 1e9:.0f} ns, trap, TMAX 1/{STEPS_PER_CYCLE} of the input period")
        print(f"cpu_spine_tran_s = {cpu['spine_tran']:.1f}")
        time = nodes["time"]
        start = time[-1] - MEASURED
        level = corner["vdd"] / 2
        far = [nodes[f"far_{phase}"] for phase in PHASES]
        edges = []
        for trace in far:
            rising = measure.crossings(time, trace, level)
            edges.append(rising[rising > start])
        cycles = int(MEASURED / PERIOD) - 1

        print(f"quad_err_deg = {measure.quadrature_error_deg(*edges, PERIOD):.3f}")
        print(f"duty_err_pct = {100 * measure.duty_cycle_error(time, far, level, cycles):.3f}")
        print("skew_ps = "
              f"{1e12 * measure.quarter_slot_skew(*edges, PERIOD):.3f}   "
              "(worst far-end rising edge from quarter-period slots placed at the mean of the "
              "four phases)")
        for name, rising in (("rise", True), ("fall", False)):
            slowest = measure.slowest_transition(time, far, start, rising, LOW_SHARE,
                                                 HIGH_SHARE)
            print(f"{name}_ps = {1e12 * slowest:.2f}   (slowest 20 to 80 % at the far end)")

        # supply power over whole cycles of every phase and of D2
        stop = time[-1]
        power = {part: measure.average_power(currents["time"], corner["vdd"], currents[part],
                                             start, stop)
                 for part in CURRENTS}
        for part in CURRENTS[:-1]:
            print(f"power_{part}_mw = {1e3 * power[part]:.3f}")
        print(f"power_mw = {1e3 * power['total']:.3f}   (divider with its bias current, "
              "four converters and four spine buffers, from VDD)")
        sys.stdout.flush()

        # jitter estimate
        for kind, _, _ in STAGES:
            if kind == "wire":
                held = ("spine buffer with its input high driving the far end of its wire, "
                        "held at mid-swing")
            else:
                held = (f"{noise.KINDS[kind][0]} with node {noise.KINDS[kind][2]} held at "
                        "mid-swing and its inputs at the levels of run spine_tran")
            print(f"run noise_{kind}: {held} ({origin}); no clock, .noise {noise.EDGE_SWEEP}, "
                  "for the added-jitter estimate")
        sys.stdout.flush()
        sources, cpu["noise"] = stage_sources(corner, nodes, start)
        stages, jitter = added_jitter(nodes, sources, start, BAND)
        _, in_loop_band = added_jitter(nodes, sources, start, LOOP_BAND)
        for name, transition, drive, value in stages:
            print(f"  {name}: 20 to 80 % in {transition * 1e12:.2f} ps, drive "
                  f"{drive * 1e3:.3f} mA, {value * 1e15:.2f} fs")
        print(f"jitter_added_fs = {jitter * 1e15:.2f}   (estimate from .noise at bias points "
              f"and edge slews, {BAND[0] / 1e3:.0f} kHz to {BAND[1] / 1e9:.0f} GHz, not from a "
              "transient)")
        print(f"jitter_added_band_fs = {in_loop_band * 1e15:.2f}   (the same estimate from "
              f"{LOOP_BAND[0] / 1e3:.0f} kHz to {LOOP_BAND[1] / 1e6:.1f} MHz)")
    except (spice.SpiceError, noise.NoiseError, measure.MeasureError) as error:
        sys.stdout.flush()
        print(f"spine bench failed: {error}", file=sys.stderr)
        return 1
    print(f"cpu_spine_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
