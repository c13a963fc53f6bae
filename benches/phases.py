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
import spice  # noqa: E402

F_INPUT = 4.0e9
PERIOD = 2 / F_INPUT
# Smallest tank swing a side and its common mode at tt (band 0 at V_L in run
# swing of the divider bench). The oscillator is not simulated per sample.
TANK_SWING = 0.418
TANK_CM = 0.535

RUN = 8e-9
MEASURED = 3e-9
STEPS_PER_CYCLE = 200
PHASES = bench.SPINE_PHASES


def phases_deck(corner):
    body = bench.spine_phases(corner["vdd"], TANK_SWING, TANK_CM, F_INPUT)
    lines = [
        f"tran 1p {RUN:.4e} 0 {1 / (STEPS_PER_CYCLE * F_INPUT):.4e}",
        "wrdata phases.txt " + " ".join(f"v(far_{phase})" for phase in PHASES),
    ]
    return "\n".join(body) + "\n" + bench.control(lines)


def main():
    try:
        corner = spice.corner()
    except spice.SpiceError as error:
        print(f"phases bench: environment incomplete: {error}", file=sys.stderr)
        return 2

    try:
        _, cpu = spice.run("phases", phases_deck(corner), corner)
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
        worst = measure.duty_cycle_error(time, [wave[phase] for phase in PHASES], level, cycles)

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
    except (spice.SpiceError, measure.MeasureError) as error:
        sys.stdout.flush()
        print(f"phases bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
