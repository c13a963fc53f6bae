# ------------------------------------------------------------------------------
# measure.py    ctypes binding of the measurement library
# ------------------------------------------------------------------------------
"""Waveform measurements of build/lib/libpllmeasure.so for the bench scripts.

Every check and every sum is done in the library. This module converts the
arguments and raises MeasureError with the library's message.
"""

import ctypes
import operator
import os

import numpy as np

LIBRARY = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "build", "lib",
                       "libpllmeasure.so")
MESSAGE_SIZE = 1024


class MeasureError(ValueError):
    pass


try:
    _library = ctypes.CDLL(os.path.normpath(LIBRARY))
except OSError as error:
    raise ImportError(f"measurement library not loaded ({error}); run make build") from None


# ==============================================================================
# Marshalling
# ==============================================================================

_size = ctypes.c_size_t
_double = ctypes.c_double
_int64 = ctypes.c_int64
_series = np.ctypeslib.ndpointer(dtype=np.float64, flags="C_CONTIGUOUS")
_flags = np.ctypeslib.ndpointer(dtype=np.int32, flags="C_CONTIGUOUS")
_whole_series = np.ctypeslib.ndpointer(dtype=np.int64, flags="C_CONTIGUOUS")
_table = np.ctypeslib.ndpointer(dtype=np.float64, ndim=2, flags="C_CONTIGUOUS")
_out = ctypes.POINTER


def _declare(name, *arguments):
    function = getattr(_library, "measure_" + name)
    function.argtypes = list(arguments) + [ctypes.c_char_p, _size]
    function.restype = ctypes.c_int
    return function


def _call(function, *arguments):
    message = ctypes.create_string_buffer(MESSAGE_SIZE)
    if function(*arguments, message, MESSAGE_SIZE) != 0:
        raise MeasureError(message.value.decode(errors="replace"))


def _array(values, name):
    try:
        array = np.asarray(values, dtype=np.float64)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} is not a one-dimensional series")
    return np.ascontiguousarray(array)


def _number(value, name):
    try:
        return float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from None


def _whole(value, name):
    try:
        return operator.index(value)
    except TypeError as error:
        raise MeasureError(f"{name}: {error}") from None


def _traces(traces, name):
    try:
        table = np.asarray([np.asarray(trace, dtype=np.float64) for trace in traces])
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: {error}") from None
    if table.ndim != 2:
        raise MeasureError(f"{name} is not a list of equal series")
    return np.ascontiguousarray(table), table.shape[0], table.shape[1]


def _with_length(values, name):
    array = _array(values, name)
    return array, array.size


_rows = _declare("wrdata_rows", ctypes.c_char_p, _size, _out(_size))
_fill = _declare("wrdata_fill", ctypes.c_char_p, _size, _table, _size)
_net_capacitance = _declare("net_capacitance", ctypes.c_char_p, ctypes.c_char_p, _out(_double))
_crossings = _declare("crossings", _series, _size, _series, _size, _double, ctypes.c_int,
                      _series, _out(_size))
_frequency = _declare("frequency", _series, _size, _series, _size, _double, _int64,
                      _out(_double))
_duty_cycle = _declare("duty_cycle", _series, _size, _series, _size, _double, _int64,
                       _out(_double))
_duty_cycle_error = _declare("duty_cycle_error", _series, _size, _table, _size, _size, _double,
                             _int64, _out(_double))
_slowest_transition = _declare("slowest_transition", _series, _size, _table, _size, _size,
                               _double, ctypes.c_int, _double, _double, _out(_double))
_edge_times = _declare("edge_times", _series, _size, _series, _size, ctypes.c_int, _double,
                       _double, _double, _out(_double), _out(_double))
_free_rate = _declare("free_rate", _series, _size, _series, _size, _double, _double, _double,
                      _int64, _out(ctypes.c_int), _out(_double))
_edge_spacing = _declare("edge_spacing", _series, _size, _series, _size, _double, _series,
                         _series, _out(_size))
_settle_time = _declare("settle_time", _series, _size, _series, _size, _double, _double, _int64,
                        _out(_double))
_hold_peak_to_peak = _declare("hold_peak_to_peak", _series, _size, _int64, _out(_double))
_step_undershoot = _declare("step_undershoot", _series, _size, _series, _size, _double,
                            _out(_double), _out(_double))
_sampling_clearance = _declare("sampling_clearance", _series, _size, _series, _size,
                                _out(_double))
_count_errors = _declare("count_errors", _series, _size, _series, _size, _int64, _out(_int64),
                         _whole_series, _out(_size))
_fewest_count_errors = _declare("fewest_count_errors", _series, _size, _series, _size, _series,
                                _size, _int64, _out(_int64))
_quadrature_error_deg = _declare("quadrature_error_deg", _series, _size, _series, _size,
                                 _series, _size, _series, _size, _double, _out(_double))
_quarter_slot_skew = _declare("quarter_slot_skew", _series, _size, _series, _size, _series,
                              _size, _series, _size, _double, _out(_double))
_divider_miscounts = _declare("divider_miscounts", _series, _size, _table, _size, _size, _double,
                              _int64, _int64, _out(_int64), _out(_int64), _out(_int64))
_output_miscounts = _declare("output_miscounts", _series, _size, _series, _size, _series, _size,
                             _series, _size, _double, _int64, _double, _int64, _int64,
                             _out(_int64))
_stage_jitter = _declare("stage_jitter", _series, _size, _series, _size, _double, _double,
                         _double, _double, _double, _double, _out(_double))
_root_sum_square = _declare("root_sum_square", _series, _size, _out(_double))
_edge_shift = _declare("edge_shift", _series, _size, _series, _size, _double, _out(_double))
_stage_delay = _declare("stage_delay", _series, _size, _series, _size, _out(_double))
_chain_delay = _declare("chain_delay", _series, _size, _whole_series, _size, _out(_double),
                        _series)
_fit_lag_lead = _declare("fit_lag_lead", _series, _size, _series, _size, _double, _double,
                         _double, _out(_double), _out(_double), _out(_double), _out(_double),
                         _out(_double))
_phase_zero = _declare("phase_zero", _series, _size, _series, _size, _double, _out(_double),
                       _out(_double), _out(_double), _out(_double))
_mean_over = _declare("mean_over", _series, _size, _series, _size, _double, _double,
                      _out(_double))
_average_power = _declare("average_power", _series, _size, _series, _size, _series, _size,
                          _double, _double, _out(_double))
_value_range = _declare("value_range", _series, _size, _series, _size, _double, _double,
                        _out(_double), _out(_double))
_tank_swing = _declare("tank_swing", _series, _size, _series, _size, _series, _size, _double,
                       _int64, _out(_double), _out(_double), _out(_double))
_agreement_pct = _declare("agreement_pct", _series, _size, _series, _size, _series, _size,
                          _series, _size, _double, _double, _double, _out(_double))
_tone_amplitude = _declare("tone_amplitude", _series, _size, _series, _size, _double, _double,
                           _double, _out(_double))
_spur_dbc = _declare("spur_dbc", _double, _double, _double, _out(_double))
_contiguous_window = _declare("contiguous_window", _series, _size, _flags, _size, _double,
                              _out(_double), _out(_double))
_band_overlap_pct = _declare("band_overlap_pct", _series, _size, _series, _size, _out(_double),
                             _series)
_tangent = _declare("tangent", _series, _size, _series, _size, _double, _out(_double))
_linearity_pct = _declare("linearity_pct", _series, _size, _series, _size, _double, _double,
                          _double, _out(_double))


def _scalar(function, *arguments):
    result = _double()
    _call(function, *arguments, ctypes.byref(result))
    return result.value


# ==============================================================================
# Files
# ==============================================================================

def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale, as a dict."""
    names = list(names)
    encoded = os.fsencode(path)
    rows = _size()
    _call(_rows, encoded, len(names), ctypes.byref(rows))
    table = np.empty((rows.value, len(names) + 1))
    _call(_fill, encoded, len(names), table, rows.value)
    columns = {"time": np.ascontiguousarray(table[:, 0])}
    for index, name in enumerate(names):
        columns[name] = np.ascontiguousarray(table[:, index + 1])
    return columns


def net_capacitance(path, net):
    """Sum of every capacitor on a net of an extracted netlist, in farads."""
    return _scalar(_net_capacitance, os.fsencode(path), str(net).encode())


# ==============================================================================
# Edges
# ==============================================================================

def crossings(time, value, level, rising=True):
    time, value = _array(time, "time"), _array(value, "value")
    edges = np.empty(time.size)
    count = _size()
    _call(_crossings, time, time.size, value, value.size, _number(level, "level"),
          1 if rising else 0, edges, ctypes.byref(count))
    return edges[:count.value].copy()


def frequency(time, value, level, cycles):
    return _scalar(_frequency, *_with_length(time, "time"), *_with_length(value, "value"),
                   _number(level, "level"), _whole(cycles, "cycles"))


def duty_cycle(time, value, level, cycles):
    return _scalar(_duty_cycle, *_with_length(time, "time"), *_with_length(value, "value"),
                   _number(level, "level"), _whole(cycles, "cycles"))


def duty_cycle_error(time, traces, level, cycles):
    """Largest |duty cycle - 0.5| over traces on one time axis."""
    return _scalar(_duty_cycle_error, *_with_length(time, "time"), *_traces(traces, "traces"),
                   _number(level, "level"), _whole(cycles, "cycles"))


def slowest_transition(time, traces, start, rising=True, low_share=0.2, high_share=0.8):
    """Longest low_share to high_share transition after start over traces on one time axis."""
    return _scalar(_slowest_transition, *_with_length(time, "time"), *_traces(traces, "traces"),
                   _number(start, "start"), 1 if rising else 0, _number(low_share, "low_share"),
                   _number(high_share, "high_share"))


def edge_times(time, value, after, rising=True, low_share=0.2, high_share=0.8):
    """Start and end of the first edge after a time, at shares of the range after it."""
    first, last = _double(), _double()
    _call(_edge_times, *_with_length(time, "time"), *_with_length(value, "value"),
          1 if rising else 0, _number(after, "after"), _number(low_share, "low_share"),
          _number(high_share, "high_share"), ctypes.byref(first), ctypes.byref(last))
    return first.value, last.value


def free_rate(time, value, level, window, swing, cycles):
    """Frequency of a stage left without its clock, or None where it holds a state."""
    held, rate = ctypes.c_int(), _double()
    _call(_free_rate, *_with_length(time, "time"), *_with_length(value, "value"),
          _number(level, "level"), _number(window, "window"), _number(swing, "swing"),
          _whole(cycles, "cycles"), ctypes.byref(held), ctypes.byref(rate))
    return None if held.value else rate.value


# ==============================================================================
# Timing
# ==============================================================================

def edge_spacing(reference, feedback, period):
    reference, feedback = _array(reference, "reference"), _array(feedback, "feedback")
    times, spacing = np.empty(reference.size), np.empty(reference.size)
    count = _size()
    _call(_edge_spacing, reference, reference.size, feedback, feedback.size,
          _number(period, "period"), times, spacing, ctypes.byref(count))
    return times[:count.value].copy(), spacing[:count.value].copy()


def settle_time(times, spacing, start, tolerance, hold_edges):
    return _scalar(_settle_time, *_with_length(times, "edge times"),
                   *_with_length(spacing, "spacing"), _number(start, "start"),
                   _number(tolerance, "tolerance"), _whole(hold_edges, "hold_edges"))


def hold_peak_to_peak(spacing, hold_edges):
    return _scalar(_hold_peak_to_peak, *_with_length(spacing, "spacing"),
                   _whole(hold_edges, "hold_edges"))


def step_undershoot(times, spacing, start):
    """Spacing farthest past zero after a step from start, and its time."""
    value, time = _double(), _double()
    _call(_step_undershoot, *_with_length(times, "edge times"), *_with_length(spacing, "spacing"),
          _number(start, "start"), ctypes.byref(value), ctypes.byref(time))
    return value.value, time.value


def sampling_clearance(clock, data):
    """Smallest time from a data edge, either direction, to a clock edge."""
    return _scalar(_sampling_clearance, *_with_length(clock, "clock"),
                   *_with_length(data, "data"))


def count_errors(feedback, oscillator, ratio):
    feedback, oscillator = _array(feedback, "feedback"), _array(oscillator, "oscillator")
    counts = np.empty(feedback.size, dtype=np.int64)
    errors, count = _int64(), _size()
    _call(_count_errors, feedback, feedback.size, oscillator, oscillator.size,
          _whole(ratio, "ratio"), ctypes.byref(errors), counts, ctypes.byref(count))
    return int(errors.value), counts[:count.value].copy()


def fewest_count_errors(feedback, rising, falling, ratio):
    """count_errors against the rising oscillator edges, or the falling ones if fewer."""
    errors = _int64()
    _call(_fewest_count_errors, *_with_length(feedback, "feedback"),
          *_with_length(rising, "rising"), *_with_length(falling, "falling"),
          _whole(ratio, "ratio"), ctypes.byref(errors))
    return int(errors.value)


def quadrature_error_deg(i, q, ib, qb, period):
    return _scalar(_quadrature_error_deg, *_with_length(i, "I"), *_with_length(q, "Q"),
                   *_with_length(ib, "IB"), *_with_length(qb, "QB"), _number(period, "period"))


def quarter_slot_skew(i, q, ib, qb, period):
    return _scalar(_quarter_slot_skew, *_with_length(i, "I"), *_with_length(q, "Q"),
                   *_with_length(ib, "IB"), *_with_length(qb, "QB"), _number(period, "period"))


def divider_miscounts(time, drive, i, q, d2, rate, settle_cycles, count_cycles):
    """Miscounts of I, Q and D2 against the drive, each given as its pair of sides."""
    counts = [_int64() for _ in range(3)]
    _call(_divider_miscounts, *_with_length(time, "time"),
          *_traces([*drive, *i, *q, *d2], "divider traces"), _number(rate, "rate"),
          _whole(settle_cycles, "settle_cycles"), _whole(count_cycles, "count_cycles"),
          *[ctypes.byref(count) for count in counts])
    return {name: int(count.value) for name, count in zip(("i", "q", "d2"), counts)}


def output_miscounts(time, drive, output, level, ratio, rate, settle_cycles, count_cycles):
    """Miscounts of one single-ended output crossing level, against the drive's pair."""
    result = _int64()
    _call(_output_miscounts, *_with_length(time, "time"), *_with_length(drive[0], "drive_p"),
          *_with_length(drive[1], "drive_n"), *_with_length(output, "output"),
          _number(level, "level"), _whole(ratio, "ratio"), _number(rate, "rate"),
          _whole(settle_cycles, "settle_cycles"), _whole(count_cycles, "count_cycles"),
          ctypes.byref(result))
    return int(result.value)


def edge_shift(reference_edges, shifted_edges, after):
    return _scalar(_edge_shift, *_with_length(reference_edges, "reference_edges"),
                   *_with_length(shifted_edges, "shifted_edges"), _number(after, "after"))


def stage_delay(input_edges, output_edges):
    """Median time from the latest input edge before each output edge."""
    return _scalar(_stage_delay, *_with_length(input_edges, "input_edges"),
                   *_with_length(output_edges, "output_edges"))


def chain_delay(stages):
    """Sum of stage delays along edge lists, the first the path's input; also each delay."""
    lists = [_array(edges, f"stage {index} edges") for index, edges in enumerate(stages)]
    joined = np.ascontiguousarray(np.concatenate(lists) if lists else np.zeros(0))
    counts = np.ascontiguousarray([edges.size for edges in lists], dtype=np.int64)
    each = np.zeros(max(len(lists) - 1, 1))
    total = _double()
    _call(_chain_delay, joined, joined.size, counts, counts.size, ctypes.byref(total), each)
    return total.value, each[:max(len(lists) - 1, 0)]


def fit_lag_lead(times, lead, step_at, pole_low, pole_high):
    """Offset, final slope, zero, pole and rms residual of a lead after a frequency step."""
    results = [_double() for _ in range(5)]
    _call(_fit_lag_lead, *_with_length(times, "times"), *_with_length(lead, "lead"),
          _number(step_at, "step_at"), _number(pole_low, "pole_low"),
          _number(pole_high, "pole_high"), *[ctypes.byref(result) for result in results])
    return dict(zip(("offset", "slope", "zero", "pole", "rms"),
                    (result.value for result in results)))


def phase_zero(offsets, charges, slope):
    """Mean charge, and the mean, least and greatest zero-charge offsets over phases."""
    results = [_double() for _ in range(4)]
    _call(_phase_zero, *_with_length(offsets, "offsets"), *_with_length(charges, "charges"),
          _number(slope, "slope"), *[ctypes.byref(result) for result in results])
    charge, offset, least, greatest = (result.value for result in results)
    return {"charge": charge, "offset": offset, "least": least, "greatest": greatest}


# ==============================================================================
# Jitter
# ==============================================================================

def stage_jitter(offset_hz, density, transition, swing_share, drive, edge_rate, f_low, f_high):
    """rms jitter of one edge of a held stage, an estimate from .noise."""
    return _scalar(_stage_jitter, *_with_length(offset_hz, "offset_hz"),
                   *_with_length(density, "density"), _number(transition, "transition"),
                   _number(swing_share, "swing_share"), _number(drive, "drive"),
                   _number(edge_rate, "edge_rate"), _number(f_low, "f_low"),
                   _number(f_high, "f_high"))


def root_sum_square(values):
    return _scalar(_root_sum_square, *_with_length(values, "values"))


# ==============================================================================
# Windows
# ==============================================================================

def mean_over(time, value, start, stop):
    return _scalar(_mean_over, *_with_length(time, "time"), *_with_length(value, "value"),
                   _number(start, "start"), _number(stop, "stop"))


def average_power(time, v, i, start, stop):
    """Mean of v*i; a supply voltage given as one number holds over the run."""
    time = _array(time, "time")
    if np.ndim(v) == 0:
        v = np.full(time.size, _number(v, "v"))
    return _scalar(_average_power, time, time.size, *_with_length(v, "v"),
                   *_with_length(i, "i"), _number(start, "start"), _number(stop, "stop"))


def value_range(time, value, start, stop):
    low, high = _double(), _double()
    _call(_value_range, *_with_length(time, "time"), *_with_length(value, "value"),
          _number(start, "start"), _number(stop, "stop"), ctypes.byref(low), ctypes.byref(high))
    return low.value, high.value


def tank_swing(time, positive, negative, window, cycles):
    """Least swing a side, common mode and frequency of a tank over the last window."""
    results = [_double() for _ in range(3)]
    _call(_tank_swing, *_with_length(time, "time"), *_with_length(positive, "positive"),
          *_with_length(negative, "negative"), _number(window, "window"),
          _whole(cycles, "cycles"), *[ctypes.byref(result) for result in results])
    return dict(zip(("swing", "common", "frequency"), (result.value for result in results)))


def agreement_pct(time_a, a, time_b, b, step, start, stop):
    return _scalar(_agreement_pct, *_with_length(time_a, "time_a"), *_with_length(a, "a"),
                   *_with_length(time_b, "time_b"), *_with_length(b, "b"),
                   _number(step, "step"), _number(start, "start"), _number(stop, "stop"))


# ==============================================================================
# Spectrum
# ==============================================================================

def tone_amplitude(time, value, frequency, start, stop):
    return _scalar(_tone_amplitude, *_with_length(time, "time"), *_with_length(value, "value"),
                   _number(frequency, "frequency"), _number(start, "start"),
                   _number(stop, "stop"))


def spur_dbc(ripple_amplitude_v, kvco_hz_per_v, offset_hz):
    return _scalar(_spur_dbc, _number(ripple_amplitude_v, "ripple_amplitude_v"),
                   _number(kvco_hz_per_v, "kvco_hz_per_v"), _number(offset_hz, "offset_hz"))


# ==============================================================================
# Tables
# ==============================================================================

def contiguous_window(frequencies, passed, centre):
    passed = np.asarray(passed)
    if passed.ndim != 1 or passed.dtype.kind not in "biu":
        raise MeasureError("passed is not a one-dimensional series of flags")
    passed = np.ascontiguousarray(passed != 0, dtype=np.int32)
    floor, ceiling = _double(), _double()
    _call(_contiguous_window, *_with_length(frequencies, "frequencies"), passed, passed.size,
          _number(centre, "centre"), ctypes.byref(floor), ctypes.byref(ceiling))
    return floor.value, ceiling.value


def band_overlap_pct(top, bottom):
    top, bottom = _array(top, "top"), _array(bottom, "bottom")
    least, per_pair = _double(), np.empty(top.size)
    _call(_band_overlap_pct, top, top.size, bottom, bottom.size, ctypes.byref(least), per_pair)
    return least.value, per_pair[:max(top.size - 1, 0)].copy()


def tangent(grid, values, at):
    return _scalar(_tangent, *_with_length(grid, "grid"), *_with_length(values, "values"),
                   _number(at, "at"))


def linearity_pct(grid, values, low, high, secant):
    return _scalar(_linearity_pct, *_with_length(grid, "grid"), *_with_length(values, "values"),
                   _number(low, "low"), _number(high, "high"), _number(secant, "secant"))
