#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phases.py    quadrature and duty cycle at the spine loads
# ------------------------------------------------------------------------------
"""Phases bench, run once for each mismatch sample by sign-off.

Reads SIGNOFF_HEADER (corner models with the sample's seed) and
SIGNOFF_NETLIST, works in SIGNOFF_DIR and prints its figures as
'name = value' lines.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider as bench  # noqa: E402
import measure  # noqa: E402
import netlist  # noqa: E402

F_INPUT = 4.0e9
PERIOD = 2 / F_INPUT
# Smallest tank swing a side and its common mode at tt (band 0 at V_L in run
# swing of the divider bench). The oscillator is not simulated per sample.
TANK_SWING = 0.418
TANK_CM = 0.535

RUN = 8e-9
MEASURED = 3e-9
STEPS_PER_CYCLE = 200
PHASES = ("i", "q", "ib", "qb")


def phases_deck(corner):
    vdd = corner["vdd"]
    body = bench.supply(vdd) + [
        "Xpark_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 "
        "ad=1.45 as=1.45 pd=10.58 ps=10.58",
        f"Vckp source_p 0 dc {TANK_CM} sin({TANK_CM} {TANK_SWING} {F_INPUT:.4e})",
        f"Vckn source_n 0 dc {TANK_CM} sin({TANK_CM} {-TANK_SWING} {F_INPUT:.4e})",
        f"Rckp source_p ckp {bench.SOURCE_OHM}",
        f"Rckn source_n ckn {bench.SOURCE_OHM}",
        "Cw_outp ckp 0 12f",
        "Cw_outn ckn 0 12f",
    ] + bench.phase_generator("ckp", "ckn") + [
        "* first TSPC stage on D2",
        "Xtspc d2 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6",
        "* spine buffers, 500 um of metal 4 into 200 fF at the far end",
    ]
    for phase in PHASES:
        body += [
            f"Xbuf_{phase} vdd 0 cmos_{phase} spine_{phase} spinebuf",
            f"Rspine_{phase} spine_{phase} far_{phase} sky130_fd_pr__res_generic_m4 w=1 l=500",
            f"Xspine_{phase} far_{phase} 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        ]
    body += [
        "* kick: a symmetric netlist holds the balanced state that mismatch breaks",
        ".ic v(ph_i)=1.29 v(ph_ib)=1.27",
    ]
    lines = [
        f"tran 1p {RUN:.4e} 0 {1 / (STEPS_PER_CYCLE * F_INPUT):.4e}",
        "wrdata phases.txt " + " ".join(f"v(far_{phase})" for phase in PHASES),
    ]
    return "\n".join(body) + "\n" + bench.control(lines)


def main():
    try:
        corner = {
            "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": os.environ["SIGNOFF_DIR"], "vdd": float(os.environ["SIGNOFF_VDD"]),
            "seed": os.environ.get("SIGNOFF_SEED", "none"),
        }
    except (KeyError, ValueError) as error:
        print(f"phases bench: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        cpu = bench.spice_run("phases", phases_deck(corner), corner)
        wave = measure.read_wrdata(os.path.join(corner["dir"], "phases.txt"), list(PHASES))
        time = wave["time"]
        level = corner["vdd"] / 2
        start = time[-1] - MEASURED
        edges = []
        for phase in PHASES:
            rising = measure.crossings(time, wave[phase], level)
            edges.append(rising[rising > start])
        quadrature = measure.quadrature_error_deg(*edges, PERIOD)
        cycles = int(MEASURED / PERIOD) - 1
        duties = {phase: measure.duty_cycle(time, wave[phase], level, cycles)
                  for phase in PHASES}
        worst = max(abs(duty - 0.5) for duty in duties.values())

        print(f"run phases (seed {corner['seed']}): divider, converters and spine buffers "
              f"({netlist.label()}) into 500 um of metal 4 and 200 fF, driven at "
              f"{F_INPUT / 1e9:.1f} GHz by {TANK_SWING} V a side on {TANK_CM} V through "
              f"{bench.SOURCE_OHM} ohm a side; last {MEASURED * 1e9:.0f} ns of "
              f"{RUN * 1e9:.0f} ns, trap, TMAX 1/{STEPS_PER_CYCLE} of the input period")
        for phase in PHASES:
            print(f"duty_{phase}_pct = {100 * duties[phase]:.3f}")
        print(f"quad_err_deg = {quadrature:.3f}")
        print(f"duty_err_pct = {100 * worst:.3f}")
        print(f"cpu_phases_s = {cpu:.1f}")
    except (bench.BenchError, measure.MeasureError) as error:
        sys.stdout.flush()
        print(f"phases bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
