# ------------------------------------------------------------------------------
# loopmeasure.py    edge, settling, count and power measurements of loop runs
# ------------------------------------------------------------------------------
"""Measurements on waveforms written by ngspice's wrdata.

Every function raises MeasureError when its input cannot give an answer, so
that a garbled or short waveform never turns into a figure.
"""

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ==============================================================================
# Waveform files
# ==============================================================================

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale, as a dict."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors and time")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes back")
    # event-driven parts repeat a time point; the later value stands
    data = data[np.append(np.diff(data[:, 0]) > 0, True)]
    time = data[:, 0]
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, index + 1]
    return columns


# ==============================================================================
# Edges
# ==============================================================================

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length or are too short")
    if not np.all(np.isfinite(value)):
        raise MeasureError("a value is not finite")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    share = -value[index] / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def edge_spacing(reference, feedback, period):
    """FB edge minus the REF edge it belongs to, for each REF edge.

    A REF edge is paired with the FB edge nearest to it; REF edges with no
    FB edge within half a period are left out of the result.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no edges to pair")
    right = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    left = np.clip(right - 1, 0, feedback.size - 1)
    closer = np.abs(feedback[left] - reference) <= np.abs(feedback[right] - reference)
    pick = np.where(closer, feedback[left], feedback[right])
    spacing = pick - reference
    keep = np.abs(spacing) < period / 2
    return reference[keep], spacing[keep]


# ==============================================================================
# Settling and hold
# ==============================================================================

def settle_time(times, spacing, start, tolerance, hold_edges):
    """Time from start until the spacing stays within tolerance of its final value.

    The final value is the mean over the last hold_edges edges. The answer is
    the time of the first edge after the last one outside the band.
    """
    times = np.asarray(times, dtype=float)
    spacing = np.asarray(spacing, dtype=float)
    if times.size < hold_edges + 1:
        raise MeasureError(f"{times.size} edges, fewer than the hold window of {hold_edges} and one")
    final = float(np.mean(spacing[-hold_edges:]))
    outside = np.nonzero((np.abs(spacing - final) > tolerance) & (times >= start))[0]
    if outside.size == 0:
        first = int(np.nonzero(times >= start)[0][0])
    else:
        first = int(outside[-1]) + 1
    if first >= times.size:
        raise MeasureError("the spacing is outside its band at the last edge")
    return times[first] - start


def hold_peak_to_peak(spacing, hold_edges):
    spacing = np.asarray(spacing, dtype=float)
    if spacing.size < hold_edges:
        raise MeasureError(f"{spacing.size} edges, fewer than the hold window of {hold_edges}")
    window = spacing[-hold_edges:]
    return float(np.max(window) - np.min(window))


# ==============================================================================
# Count and power
# ==============================================================================

def count_errors(feedback, oscillator, ratio):
    """Feedback periods that do not hold exactly ratio oscillator periods."""
    feedback = np.asarray(feedback, dtype=float)
    oscillator = np.asarray(oscillator, dtype=float)
    if feedback.size < 2:
        raise MeasureError("fewer than two feedback edges")
    if oscillator.size < ratio:
        raise MeasureError("fewer oscillator edges than one feedback period holds")
    period = float(np.median(np.diff(oscillator)))
    if oscillator[0] > feedback[0] + period or oscillator[-1] < feedback[-1] - period:
        raise MeasureError("the oscillator edges do not span the feedback edges")
    counts = np.diff(np.searchsorted(oscillator, feedback))
    return int(np.count_nonzero(counts != ratio)), counts


def average_power(time, supply_voltage, supply_current, start, stop):
    """Mean of v*i between start and stop, by the trapezoid rule on the run's points."""
    power = np.asarray(supply_voltage, dtype=float) * np.asarray(supply_current, dtype=float)
    return mean_over(time, power, start, stop)


def mean_over(time, value, start, stop):
    """Time average of value between start and stop."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    sampled = np.interp(grid, time, value)
    area = np.sum(0.5 * (sampled[1:] + sampled[:-1]) * np.diff(grid))
    return float(area / (stop - start))


def frequency(time, value, level, cycles):
    """Mean frequency over the last given number of rising crossings."""
    edges = crossings(time, value, level)
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising edges, fewer than {cycles + 1}")
    span = edges[-1] - edges[-1 - cycles]
    if not math.isfinite(span) or span <= 0:
        raise MeasureError("edges do not rise in time")
    return cycles / span
