"""Linearity, settling and write-level measurements of the kolstep output current."""

import math

import numpy as np

CODES = 128


class MeasureError(Exception):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name}: expected a non-empty 1-D array, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: non-finite values")
    return values


def lsb_of(i_zero, i_full):
    lsb = (i_full - i_zero) / (CODES - 1)
    if not lsb > 0:
        raise MeasureError(f"full scale {i_full:g} is not above zero scale {i_zero:g}")
    return lsb


def linearity(codes, currents):
    """DNL and endpoint INL in LSB from one current per code, codes 0 to 127 in order."""
    codes = _finite("codes", codes)
    currents = _finite("currents", currents)
    if codes.size != currents.size:
        raise MeasureError(f"{codes.size} codes but {currents.size} currents")
    if codes.size != CODES:
        raise MeasureError(f"sweep has {codes.size} codes, {CODES} needed")
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError("codes are not 0 to 127 in ascending order")
    lsb = lsb_of(currents[0], currents[-1])
    steps = np.diff(currents) / lsb
    dnl = steps - 1.0
    inl = (currents - currents[0]) / lsb - np.arange(CODES)
    return {
        "lsb": lsb,
        "dnl": dnl,
        "inl": inl,
        "dnl_min_lsb": float(dnl.min()),
        "dnl_max_lsb": float(dnl.max()),
        "inl_max_lsb": float(np.abs(inl).max()),
        "codes_checked": int(codes.size),
    }


def settle_time(time, current, t_edge, final, lsb, min_after=500e-9, tail=100e-9):
    """Time from the code edge to the last instant the current lies over 1 LSB from its final value.

    It is 0 when the current never leaves the band after the edge. The run must last
    min_after beyond the edge, and its last tail seconds must lie within 0.5 LSB.
    """
    time, current = _paired(time, current)
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb:g} is not positive")
    if time[0] > t_edge:
        raise MeasureError("waveform starts after the code edge")
    if time[-1] - t_edge < min_after:
        raise MeasureError(f"waveform ends {1e9 * (time[-1] - t_edge):.1f} ns after the edge, {1e9 * min_after:.0f} ns needed")
    error = np.abs(current - final) / lsb
    last = time >= time[-1] - tail
    if np.count_nonzero(last) < 2:
        raise MeasureError("too few samples in the final window")
    if error[last].max() > 0.5:
        raise MeasureError(f"current still {error[last].max():.2f} LSB from its final value at the end of the run")
    after = time >= t_edge
    outside = np.nonzero(after & (error > 1.0))[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= time.size:
        raise MeasureError("current is outside the band at the last sample")
    # interpolate the crossing back into the band
    e0, e1 = error[k] - 1.0, error[k + 1] - 1.0
    t_cross = time[k] + (time[k + 1] - time[k]) * e0 / (e0 - e1)
    return float(t_cross - t_edge)


def sample_at(time, values, instants):
    time, values = _paired(time, values)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"sample instants {instants.min():g}..{instants.max():g} lie outside the run {time[0]:g}..{time[-1]:g}")
    return np.interp(instants, time, values)


def write_levels(time, current, levels, dc, lsb):
    """Judge each written level at the end of its step against the DC current of its code.

    levels is a list of (code, step_end_time); dc maps a code to its DC current.
    Returns every level with its error in LSB and whether it was missed.
    """
    if not levels:
        raise MeasureError("no levels to judge")
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb:g} is not positive")
    ends = [t for _, t in levels]
    values = sample_at(time, current, ends)
    results = []
    for (code, t_end), value in zip(levels, values):
        if code not in dc or not math.isfinite(dc[code]):
            raise MeasureError(f"no DC current for code {code}")
        error = (value - dc[code]) / lsb
        results.append({"code": code, "time": t_end, "current": float(value), "error_lsb": float(error), "missed": abs(error) > 1.0})
    return results


def _paired(time, values):
    time = _finite("time", time)
    values = _finite("values", values)
    if time.size != values.size:
        raise MeasureError(f"{time.size} times but {values.size} values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, values


def crossing(time, values, level, direction, t_from, t_to=None):
    """First instant after t_from at which the values cross level upwards (direction > 0) or downwards."""
    time, values = _paired(time, values)
    t_to = time[-1] if t_to is None else t_to
    inside = np.nonzero((time >= t_from) & (time <= t_to))[0]
    if inside.size < 2:
        raise MeasureError(f"no samples between {1e9 * t_from:.1f} and {1e9 * t_to:.1f} ns")
    offset = values[inside] - level
    if direction > 0:
        hits = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    else:
        hits = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    if hits.size == 0:
        way = "rising" if direction > 0 else "falling"
        raise MeasureError(f"no {way} crossing of {level:g} between {1e9 * t_from:.1f} and {1e9 * t_to:.1f} ns")
    k = inside[hits[0]]
    return float(time[k] + (time[k + 1] - time[k]) * (level - values[k]) / (values[k + 1] - values[k]))


def transition_time(time, values, t_from, start, end, t_to=None, first=0.1, second=0.9):
    """Time from the first to the second fraction of a step from start to end, searched from t_from.

    The step is a rise when end lies above start and a fall otherwise; a signal that moves
    the other way, or was already past the first fraction at t_from, has no such crossings.
    """
    span = end - start
    if span == 0 or not math.isfinite(span):
        raise MeasureError(f"step from {start:g} to {end:g} has no height")
    direction = 1 if span > 0 else -1
    t_first = crossing(time, values, start + first * span, direction, t_from, t_to)
    t_second = crossing(time, values, start + second * span, direction, t_first, t_to)
    return t_second - t_first


def delay(time, trigger, values, t_from, trigger_level, level, direction, t_to=None):
    """From the trigger's crossing of trigger_level to the values' crossing of level, both in one direction."""
    t_trigger = crossing(time, trigger, trigger_level, direction, t_from, t_to)
    return crossing(time, values, level, direction, t_trigger, t_to) - t_trigger


def _window(time, values, t_start, t_end):
    """Samples inside a window, with both ends interpolated."""
    time, values = _paired(time, values)
    if not t_end > t_start:
        raise MeasureError(f"window {1e9 * t_start:.1f} to {1e9 * t_end:.1f} ns is empty")
    if t_start < time[0] or t_end > time[-1]:
        raise MeasureError(f"window {1e9 * t_start:.1f} to {1e9 * t_end:.1f} ns lies outside the run")
    inside = (time > t_start) & (time < t_end)
    t = np.concatenate(([t_start], time[inside], [t_end]))
    v = np.concatenate(([np.interp(t_start, time, values)], values[inside], [np.interp(t_end, time, values)]))
    return t, v


def mean_over(time, values, t_start, t_end):
    t, v = _window(time, values, t_start, t_end)
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t_end - t_start))


def largest_magnitude(time, values, t_start, t_end):
    return float(np.abs(_window(time, values, t_start, t_end)[1]).max())


def plateau_error(time, values, instant, target, lsb):
    """Error in LSB of the values at one instant against a target."""
    if not lsb > 0:
        raise MeasureError(f"LSB {lsb:g} is not positive")
    return float((sample_at(time, values, [instant])[0] - target) / lsb)


def time_below(time, values, level, t_from, tail=20e-9):
    """Time from t_from until the values fall below level for the rest of the run.

    The values must lie above level at t_from, and the run must end with tail seconds below it.
    """
    time, values = _paired(time, values)
    if not time[0] <= t_from < time[-1]:
        raise MeasureError(f"start {1e9 * t_from:.1f} ns lies outside the run")
    if np.interp(t_from, time, values) <= level:
        raise MeasureError(f"already below {level:g} at {1e9 * t_from:.1f} ns")
    if time[-1] - t_from < tail:
        raise MeasureError(f"run ends {1e9 * (time[-1] - t_from):.1f} ns after the start, {1e9 * tail:.0f} ns needed")
    last = time >= time[-1] - tail
    if np.count_nonzero(last) < 2 or values[last].max() >= level:
        raise MeasureError(f"not below {level:g} over the last {1e9 * tail:.0f} ns of the run")
    after = time > t_from
    t = np.concatenate(([t_from], time[after]))
    v = np.concatenate(([np.interp(t_from, time, values)], values[after]))
    k = np.nonzero(v >= level)[0][-1]
    t_cross = t[k] + (t[k + 1] - t[k]) * (v[k] - level) / (v[k] - v[k + 1])
    return float(t_cross - t_from)


def against_rc(time, values, final, tau, t_from, instant):
    """Values at an instant and a first-order rise from zero to final at that instant.

    The rise, of time constant tau, is placed so that its 50% point falls on the first
    upward crossing of final / 2 by the values after t_from. Returns both and that crossing.
    """
    if not final > 0 or not math.isfinite(final):
        raise MeasureError(f"final value {final:g} is not positive")
    if not tau > 0 or not math.isfinite(tau):
        raise MeasureError(f"time constant {tau:g} is not positive")
    t_half = crossing(time, values, 0.5 * final, 1, t_from, instant)
    value = sample_at(time, values, [instant])[0]
    ideal = final * (1 - 0.5 * math.exp(-(instant - t_half) / tau))
    return float(value), float(ideal), t_half
