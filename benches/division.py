# ------------------------------------------------------------------------------
# division.py    divider output periods counted against the input
# ------------------------------------------------------------------------------
"""Division counts shared by the divider benches, built on measure.py."""

import measure


def miscounts(time, signal, level, clock, start, cycles, ratio):
    """Output periods after start, over cycles input periods, that do not hold ratio input periods.

    An output edge that lands on an input edge can count one period either
    way, so the output is counted against the rising and the falling input
    crossings, and the count with fewer errors stands.
    """
    edges = measure.crossings(time, signal, level)
    edges = edges[edges > start]
    expected = cycles // ratio - 1
    if edges.size < 2:
        return expected
    found = []
    for reference in clock:
        errors, counts = measure.count_errors(edges, reference, ratio)
        found.append(errors + max(0, expected - len(counts)))
    return min(found)
