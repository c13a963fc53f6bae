#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# quaddiv_window.py    miscounts of the divider window deck
# ------------------------------------------------------------------------------
"""Post script of benches/quaddiv_window.spice, run by sign-off in SIGNOFF_DIR."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# same points, periods and file names as the deck
RATES = (3.4e9, 3.6e9, 3.8e9, 4.0e9, 4.2e9, 4.4e9, 4.6e9)
SETTLE_CYCLES = 12
COUNT_CYCLES = 32
VECTORS = ["source_p", "source_n", "i", "ib", "q", "qb", "d2p", "d2n"]

# the cells that sign-off gave the deck, the compacted extraction
CELLS = "cells.spice"
MATCHED_PAIRS = (("I", "IB"), ("Q", "QB"), ("clock2m", "clock2s"), ("clockm", "clocks"))


class BenchError(RuntimeError):
    pass


def point_errors(path, rate):
    if not os.path.isfile(path):
        raise BenchError(f"{path} is missing, so the simulation did not finish")
    wave = measure.read_wrdata(path, VECTORS)
    return measure.divider_miscounts(wave["time"], (wave["source_p"], wave["source_n"]),
                                     (wave["i"], wave["ib"]), (wave["q"], wave["qb"]),
                                     (wave["d2p"], wave["d2n"]), rate, SETTLE_CYCLES,
                                     COUNT_CYCLES)


def pair_capacitances(cells):
    if not os.path.isfile(cells):
        raise BenchError(f"{cells} is missing, so the simulated cells are unknown")
    pairs = []
    for first, second in MATCHED_PAIRS:
        values = [measure.net_capacitance(cells, net) for net in (first, second)]
        pairs.append((first, second, *values))
    return pairs


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("quaddiv window: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 2

    try:
        results = [(rate, point_errors(os.path.join(folder, f"window_{index}.txt"), rate))
                   for index, rate in enumerate(RATES)]
        pairs = pair_capacitances(os.path.join(folder, CELLS))
    except (BenchError, measure.MeasureError) as error:
        print(f"quaddiv window failed: {error}", file=sys.stderr)
        return 1

    print(f"run window ({os.environ.get('SIGNOFF_CORNER', '?')}): quaddiv with its converters, "
          f"{COUNT_CYCLES} input periods counted after {SETTLE_CYCLES}")
    for rate, errors in results:
        print(f"  {rate / 1e9:.1f} GHz: miscounts I {errors['i']}, Q {errors['q']}, "
              f"D2 {errors['d2']}")
    print(f"miscounts = {sum(sum(errors.values()) for _, errors in results)}")

    print(f"matched pairs in the simulated {CELLS}, every capacitor on the net in fF, "
          "mismatch over the smaller")
    for first, second, first_value, second_value in pairs:
        mismatch = abs(first_value - second_value) / min(first_value, second_value) * 100
        print(f"  {first} {first_value * 1e15:.3f}, {second} {second_value * 1e15:.3f}, "
              f"mismatch {mismatch:.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
