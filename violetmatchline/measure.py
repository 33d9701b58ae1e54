"""Match-line measurements."""

import math
from collections.abc import Mapping

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the data given."""


class NoOnsetError(MeasureError):
    """A trace whose slope never doubles inside the window."""


class NoCrossingError(MeasureError):
    """A trace that never crosses its level inside the window."""


def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def _trace(t, *values):
    try:
        t = np.asarray(t, dtype=float)
        values = [np.asarray(v, dtype=float) for v in values]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"trace is not numeric: {error}") from None
    if t.ndim != 1 or t.size < 2:
        raise MeasureError("time must be a 1-D array of at least two samples")
    for v in values:
        if v.shape != t.shape:
            raise MeasureError(f"trace has shape {v.shape} but time has {t.shape}")
    if not all(np.all(np.isfinite(a)) for a in [t, *values]):
        raise MeasureError("trace contains non-finite values")
    if np.any(np.diff(t) <= 0.0):
        raise MeasureError("time is not strictly increasing")
    return (t, *values)


def _window(t, t_start, t_stop):
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"window stop {t_stop:g} s is not after start {t_start:g} s")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window [{t_start:g}, {t_stop:g}] s is outside the data [{t[0]:g}, {t[-1]:g}] s")
    return t_start, t_stop


def _integral(t, y, t_start, t_stop):
    # Interpolate at both window ends
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


# Timing

def _crossings(t, v, level, edge):
    """Every interpolated time at which v crosses level on the given edge."""
    if edge == "rise":
        hits = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        hits = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    index = np.flatnonzero(hits)
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _span(after, before):
    after = _number(after, "after")
    if before is not None:
        before = _number(before, "before")
        if before < after:
            raise MeasureError(f"before {before:g} s is earlier than after {after:g} s")
    return after, before


def crossing(t, v, level, edge, after=0.0, before=None):
    """First time in [after, before] at which v crosses level on the given edge."""
    t, v = _trace(t, v)
    level = _number(level, "level")
    after, before = _span(after, before)
    times = _crossings(t, v, level, edge)
    times = times[times >= after]
    if times.size == 0 or (before is not None and times[0] > before):
        span = f"between {after:g} s and {before:g} s" if before is not None else f"after {after:g} s"
        raise MeasureError(f"no {edge} crossing of {level:g} V {span}")
    return float(times[0])


def last_crossing(t, v, level, after, before, edge=None):
    """Last time in [after, before] at which v crosses level, on the given edge or on either."""
    t, v = _trace(t, v)
    level = _number(level, "level")
    after, before = _span(after, before)
    if before is None:
        raise MeasureError("the last crossing needs the end of its window")
    times = np.concatenate([_crossings(t, v, level, name) for name in (("rise", "fall") if edge is None else (edge,))])
    times = times[(times >= after) & (times <= before)]
    if times.size == 0:
        raise NoCrossingError(f"no crossing of {level:g} V between {after:g} s and {before:g} s")
    return float(times.max())


def latch_close(t, se_l, seb_l, level, after):
    """Time after a strobe at which both clocks of a latch are past level: seb_l risen, se_l fallen."""
    return max(crossing(t, seb_l, level, "rise", after=after), crossing(t, se_l, level, "fall", after=after))


def settled_output(t, v, level, closed, after, before):
    """Later of an output's last edge through level in [after, before] and its latch's close.

    An output that follows its input while the latch is open is final only once the latch has closed.
    """
    closed = _number(closed, "closed")
    try:
        edge = last_crossing(t, v, level, after, before)
    except NoCrossingError:
        return closed
    return max(edge, closed)


def first_departure(t, v, after, band, before=None):
    """First time after a time at which v has moved band away from its value at that time."""
    t, v = _trace(t, v)
    after, before = _span(after, before)
    band = _number(band, "band")
    if band <= 0.0:
        raise MeasureError(f"band {band:g} is not positive")
    if not t[0] <= after <= t[-1]:
        raise MeasureError(f"time {after:g} s is outside the data [{t[0]:g}, {t[-1]:g}] s")
    start = float(np.interp(after, t, v))
    times = np.concatenate([_crossings(t, v, start + band, "rise"), _crossings(t, v, start - band, "fall")])
    times = times[(times >= after) & (times <= (t[-1] if before is None else before))]
    if times.size == 0:
        raise NoCrossingError(f"the trace stays within {band:g} of {start:.4g} V after {after:g} s")
    return float(times.min())


def delay(t, v_from, v_to, level_from, level_to, edge_from, edge_to, after=0.0):
    """Time from an edge of v_from to the next edge of v_to."""
    start = crossing(t, v_from, level_from, edge_from, after=after)
    stop = crossing(t, v_to, level_to, edge_to, after=start)
    return stop - start


def logic_level(t, v, time, vdd, low=0.3, high=0.7):
    """Logic value of v at one time, 1 above high*vdd and 0 below low*vdd."""
    t, v = _trace(t, v)
    time = _number(time, "time")
    vdd = _number(vdd, "vdd")
    low = _number(low, "low")
    high = _number(high, "high")
    if vdd <= 0.0 or not 0.0 <= low < high <= 1.0:
        raise MeasureError(f"bad thresholds low={low:g} high={high:g} vdd={vdd:g} V")
    if time < t[0] or time > t[-1]:
        raise MeasureError(f"time {time:g} s is outside the data [{t[0]:g}, {t[-1]:g}] s")
    value = float(np.interp(time, t, v))
    if value >= high * vdd:
        return 1
    if value <= low * vdd:
        return 0
    raise MeasureError(f"undecided level {value:.4g} V at {time:g} s")


def earliest_correct_strobe(strobes, match_correct, miss_correct):
    """Earliest strobe time from which every later strobe is also correct."""
    strobes = list(strobes)
    match_correct = list(match_correct)
    miss_correct = list(miss_correct)
    if not strobes:
        raise MeasureError("no strobes given")
    if not len(strobes) == len(match_correct) == len(miss_correct):
        raise MeasureError("strobes and results differ in length")
    times = [_number(time, "strobe") for time in strobes]
    if len(set(times)) != len(times):
        raise MeasureError("a strobe time is repeated")
    for flag in match_correct + miss_correct:
        if flag not in (0, 1):
            raise MeasureError(f"result {flag!r} is not a boolean")

    # Walk back from the latest strobe
    results = sorted(zip(times, match_correct, miss_correct))
    earliest = None
    for time, match_ok, miss_ok in reversed(results):
        if not (match_ok and miss_ok):
            break
        earliest = time
    if earliest is None:
        raise MeasureError(f"decision is still wrong at the latest strobe {results[-1][0]:g} s")
    return earliest


def worst_delay(delays):
    """Name and value of the largest delay."""
    if not isinstance(delays, Mapping) or not delays:
        raise MeasureError("no delays given")
    values = {name: _number(value, f"delay {name}") for name, value in delays.items()}
    name = max(values, key=values.get)
    return name, values[name]


# Energy

def supply_energy(t, current, voltage, t_start, t_stop):
    """Energy delivered by an ngspice voltage source over a window."""
    if np.ndim(voltage) == 0:
        voltage = _number(voltage, "voltage")
        t, current = _trace(t, current)
    else:
        t, current, voltage = _trace(t, current, voltage)
    t_start, t_stop = _window(t, t_start, t_stop)

    # Flip the branch current sign
    power = -voltage * current
    return _integral(t, power, t_start, t_stop)


def energy_per_bit(e_match, e_miss, e_bias, lines=16, bits=16, misses=15):
    """Match-line energy per bit per search."""
    e_match = _number(e_match, "e_match")
    e_miss = _number(e_miss, "e_miss")
    e_bias = _number(e_bias, "e_bias")
    for name, count, least in (("lines", lines, 1), ("bits", bits, 1), ("misses", misses, 0)):
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < least:
            raise MeasureError(f"{name} must be an integer of at least {least}, not {count!r}")
    line_energy = (e_match + misses * e_miss) / (misses + 1)
    return (line_energy + e_bias / lines) / bits


def energy_ratio(e_active_per_bit, e_reference_per_bit):
    """Ratio of active to reference energy per bit."""
    active = _number(e_active_per_bit, "e_active_per_bit")
    reference = _number(e_reference_per_bit, "e_reference_per_bit")
    if reference <= 0.0:
        raise MeasureError(f"reference energy {reference:g} J is not positive")
    return active / reference


# Search logic

def _ternary(text, name, allowed):
    if not isinstance(text, str) or not text:
        raise MeasureError(f"{name} {text!r} is not a non-empty string")
    text = text.upper()
    if set(text) - set(allowed):
        raise MeasureError(f"{name} '{text}' has characters other than {', '.join(allowed)}")
    return text


def ternary_match(word, key):
    """True if a stored ternary word matches a search key."""
    word = _ternary(word, "word", "01X")
    key = _ternary(key, "key", "01X")
    if len(word) != len(key):
        raise MeasureError(f"word has {len(word)} bits but key has {len(key)}")
    return all(w == k or w == "X" or k == "X" for w, k in zip(word, key))


def expected_match_vector(words, key):
    """Match flag of every stored word for one key."""
    words = list(words)
    if not words:
        raise MeasureError("no words given")
    return [int(ternary_match(word, key)) for word in words]


def count_wrong_bits(expected, observed):
    """Number of positions where observed differs from expected."""
    expected = list(expected)
    observed = list(observed)
    if not expected:
        raise MeasureError("no bits given")
    if len(expected) != len(observed):
        raise MeasureError(f"{len(expected)} expected bits but {len(observed)} observed")
    for bit in expected + observed:
        if isinstance(bit, str) or bit not in (0, 1):
            raise MeasureError(f"bit {bit!r} is not 0 or 1")
    return sum(int(e != o) for e, o in zip(expected, observed))


def priority_address(vector):
    """Address and valid flag that the priority encoder gives a match vector; the lowest index wins."""
    if isinstance(vector, str):
        raise MeasureError(f"match vector {vector!r} is a string, not a list of bits")
    try:
        vector = list(vector)
    except TypeError:
        raise MeasureError(f"match vector {vector!r} is not a sequence") from None
    if not vector:
        raise MeasureError("no match bits given")
    for bit in vector:
        if isinstance(bit, str) or bit not in (0, 1):
            raise MeasureError(f"match bit {bit!r} is not 0 or 1")
    for index, bit in enumerate(vector):
        if bit:
            return index, 1
    return 0, 0


# Sense amplifier

def feedback_onset(t, v, t_start, t_stop, window=None):
    """Time and voltage at which positive feedback doubles the charging slope."""
    t, v = _trace(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    span = t_stop - t_start
    window = 0.1 * span if window is None else _number(window, "window")
    if window <= 0.0 or window >= span:
        raise MeasureError(f"window {window:g} s does not fit inside {span:g} s")

    # Average the starting slope
    start_slope = (np.interp(t_start + window, t, v) - np.interp(t_start, t, v)) / window
    if start_slope <= 0.0:
        raise MeasureError(f"starting slope {start_slope:g} V/s is not positive")

    # Take the local slope as a central difference over +-0.1 % of t_stop - t_start
    step = span / 1000.0
    grid = t_start + step * np.arange(1001)
    grid[-1] = t_stop
    level = np.interp(grid, t, v)
    times = grid[1:-1]
    slopes = (level[2:] - level[:-2]) / (2.0 * step)

    # Find the first doubling after the window
    target = 2.0 * start_slope
    hits = np.flatnonzero((times >= t_start + window) & (slopes >= target))
    if hits.size == 0:
        raise NoOnsetError(f"slope never reaches {target:g} V/s before {t_stop:g} s")
    index = hits[0]
    time = times[index]
    if index > 0 and times[index - 1] >= t_start + window:
        before = slopes[index - 1]
        time -= step * (slopes[index] - target) / (slopes[index] - before)
    return float(time), float(np.interp(time, t, v))


def static_trip(sweep, ml, fb, vdd):
    """Forced ML voltage at which the feedback node first falls through mid-supply in a DC sweep."""
    sweep, ml, fb = _trace(sweep, ml, fb)
    vdd = _number(vdd, "vdd")
    if fb[0] <= 0.5 * vdd:
        raise MeasureError(f"the feedback node starts the sweep at {fb[0]:.3g} V, already on")
    point = crossing(sweep, fb, 0.5 * vdd, "fall")
    return float(np.interp(point, sweep, ml))


def input_threshold(sweep, output, vdd):
    """Input level of an upward DC sweep at which an inverting output first falls through mid-supply."""
    sweep, output = _trace(sweep, output)
    vdd = _number(vdd, "vdd")
    if output[0] <= 0.5 * vdd:
        raise MeasureError(f"the output starts the sweep at {output[0]:.3g} V, already low")
    return crossing(sweep, output, 0.5 * vdd, "fall")


def lowest_value(t, v, windows):
    """Lowest value of v over several windows, each given as (start, stop)."""
    t, v = _trace(t, v)
    if not windows:
        raise MeasureError("no window given")
    lowest = math.inf
    for t_start, t_stop in windows:
        t_start, t_stop = _window(t, t_start, t_stop)
        inside = (t > t_start) & (t < t_stop)
        values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
        lowest = min(lowest, float(values.min()))
    return lowest


def sense_margin(onset_voltage, miss_level):
    """Onset voltage minus the settled miss-line level, sign kept."""
    return _number(onset_voltage, "onset_voltage") - _number(miss_level, "miss_level")


# Current

def mean_current(t, current, t_start, t_stop):
    """Time-averaged current over a window, sign kept."""
    t, current = _trace(t, current)
    t_start, t_stop = _window(t, t_start, t_stop)
    return _integral(t, current, t_start, t_stop) / (t_stop - t_start)


def leakage_current(t, current, t_start, t_stop):
    """Magnitude of the mean current over a window."""
    return abs(mean_current(t, current, t_start, t_stop))


# Capacitance

def charged_capacitance(t, v, current, low, high, after=0.0):
    """Capacitance that a constant current charges from low to high, from the two crossing times."""
    current = _number(current, "current")
    low, high = _number(low, "low"), _number(high, "high")
    if current <= 0.0 or high <= low:
        raise MeasureError("the current must be positive and high above low")
    start = crossing(t, v, low, "rise", after=after)
    stop = crossing(t, v, high, "rise", after=start)
    return current * (stop - start) / (high - low)


# Bias

def mean_value(t, v, t_start, t_stop):
    """Time-averaged value of any trace over a window."""
    return mean_current(t, v, t_start, t_stop)


def saturation_headroom(t, vds, vdsat, t_start, t_stop):
    """Smallest |VDS| - |VDSAT| of one device over a window."""
    t, vds, vdsat = _trace(t, vds, vdsat)
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    if inside.sum() < 2:
        raise MeasureError("window holds fewer than two samples")
    return float(np.min(np.abs(vds[inside]) - np.abs(vdsat[inside])))


def settling_time(t, v, reference, band, t_start, t_stop):
    """Time from t_start until v last re-enters reference +- band; 0 if it never leaves."""
    t, v = _trace(t, v)
    reference = _number(reference, "reference")
    band = _number(band, "band")
    if band <= 0.0:
        raise MeasureError(f"band {band:g} is not positive")
    t_start, t_stop = _window(t, t_start, t_stop)

    # Resample the window on its own knots
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    error = np.abs(np.interp(times, t, v) - reference)
    if error[-1] > band:
        raise MeasureError(f"still {error[-1]:.3g} from {reference:.4g} at {t_stop:g} s, outside the band of {band:g}")
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return 0.0

    # Interpolate the last return into the band
    last = outside[-1]
    t0, t1 = times[last], times[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1) - t_start)
