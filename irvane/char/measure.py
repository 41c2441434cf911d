# ------------------------------------------------------------------------------
# measure.py: waveform measurements and boundary searches
# ------------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------

def _checked(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or wave.shape != time.shape:
        raise MeasureError("time and waveform differ in shape")
    if time.size < 2:
        raise MeasureError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, wave


def crossing(time, wave, level, edge, after=0.0):
    """First time at or after `after` where the waveform passes `level` going `edge`."""
    time, wave = _checked(time, wave)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    sign = 1.0 if edge == "rise" else -1.0
    above = sign * (wave - level) >= 0
    entries = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    for i in entries[time[entries] >= after]:
        t0, t1 = time[i - 1], time[i]
        v0, v1 = wave[i - 1], wave[i]
        t = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if t >= after:
            return float(t)
    raise MeasureError(f"waveform never goes {edge} through {level:.4g} V after {after:.4g} s")


def delay(time, source, target, vdd, source_edge, target_edge, after=0.0, share=0.5):
    """Time from the source crossing share * vdd to the target crossing it.

    Both crossings are the first after `after`, so a target that moves ahead of its
    source gives a negative delay.
    """
    start = crossing(time, source, share * vdd, source_edge, after)
    end = crossing(time, target, share * vdd, target_edge, after)
    return end - start, start


def transition(time, wave, vdd, edge, after=0.0, low=0.2, high=0.8):
    """Time between the low and high thresholds, in the direction of the edge."""
    first, second = (low, high) if edge == "rise" else (high, low)
    start = crossing(time, wave, first * vdd, edge, after)
    end = crossing(time, wave, second * vdd, edge, start)

    # Take the last pass through the first threshold before the second. A plateau that just
    # grazes the first threshold and falls back would otherwise open the edge early or not,
    # by the chance of a time step.
    while True:
        try:
            later = crossing(time, wave, first * vdd, edge, np.nextafter(start, np.inf))
        except MeasureError:
            break
        if later >= end:
            break
        start = later
    return end - start


def integral(time, wave, start, stop):
    """Trapezoid integral over [start, stop], interpolated at both ends."""
    time, wave = _checked(time, wave)
    if not start < stop:
        raise MeasureError("integration window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("integration window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside],
                        [np.interp(stop, time, wave)]))
    return float(np.trapezoid(v, t))


def level_at(time, wave, when):
    time, wave = _checked(time, wave)
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"no waveform at {when:.4g} s")
    return float(np.interp(when, time, wave))


def settles(time, wave, target, tolerance, start):
    """True when the waveform stays within tolerance of target from start to the end."""
    time, wave = _checked(time, wave)
    if start > time[-1]:
        raise MeasureError("settling window starts after the waveform ends")
    tail = wave[time >= start]
    if tail.size == 0:
        raise MeasureError("settling window holds no point")
    return bool(np.all(np.abs(tail - target) <= tolerance))


def settling_time(time, wave, target, tolerance, start):
    """Time after start at which the waveform enters tolerance of target for good."""
    time, wave = _checked(time, wave)
    outside = np.abs(wave - target) > tolerance
    if outside[-1]:
        raise MeasureError("waveform has not settled by its end")
    late = np.nonzero(outside & (time >= start))[0]
    if late.size == 0:
        return 0.0
    i = late[-1]
    t0, t1 = time[i], time[i + 1]
    v0, v1 = abs(wave[i] - target), abs(wave[i + 1] - target)
    return float(t0 + (v0 - tolerance) * (t1 - t0) / (v0 - v1) - start)


# ------------------------------------------------------------------------------
# searches
# ------------------------------------------------------------------------------

def boundary(works, good, bad, resolution, steps):
    """Bisect between an offset that works and one that fails; return the working side.

    `works(offset)` runs one simulation. The search stops once the bracket is narrower
    than `resolution`, and fails if that takes more than `steps` runs.
    """
    if not resolution > 0:
        raise MeasureError("search resolution must be positive")
    if not works(good):
        raise MeasureError(f"search start {good:.4g} does not work")
    if works(bad):
        raise MeasureError(f"search end {bad:.4g} does not fail")
    for _ in range(steps):
        if abs(good - bad) <= resolution:
            return good
        middle = 0.5 * (good + bad)
        if works(middle):
            good = middle
        else:
            bad = middle
    if abs(good - bad) <= resolution:
        return good
    raise MeasureError(f"search did not close to {resolution:.4g} in {steps} runs")


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def check_table(name, values, rising_along=(), positive=False):
    """Refuse a table with a value that is not finite, or that falls along a named axis."""
    table = np.asarray(values, dtype=float)
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{name}: table is empty or holds a value that is not finite")
    if positive and np.any(table <= 0):
        raise MeasureError(f"{name}: table holds a value of zero or less")
    for axis in rising_along:
        if np.any(np.diff(table, axis=axis) < 0):
            raise MeasureError(f"{name}: table falls along axis {axis + 1}")
    return table


def worst(values):
    """Largest of the measured values; refuses an empty or non-finite set."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("no finite value to pick a worst case from")
    return max(values)
