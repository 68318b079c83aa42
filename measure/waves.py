"""Time-domain measures on sampled waveforms."""

import numpy as np


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("time and value must be two lists of one length, at least two points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not run backwards")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not a finite number")
    return time, value


def crossing(time, value, level, rising=True, after=None):
    """First time the waveform crosses level in the given direction, after the given time."""
    time, value = _checked(time, value)
    start = -np.inf if after is None else after
    above = value >= level
    edges = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (time[1:] > start))
    if not len(edges):
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {start:g}")
    k = edges[0]
    t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settling_time(time, value, start, stop, tolerance):
    """Time from start until the waveform stays within tolerance (relative to the step) of its value at stop."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the waveform")
    window = (time >= start) & (time <= stop)
    t, v = time[window], value[window]
    initial = np.interp(start, time, value)
    final = np.interp(stop, time, value)
    step = final - initial
    if step == 0:
        raise ValueError("the waveform did not step in the window")
    outside = np.flatnonzero(np.abs(v - final) > tolerance * abs(step))
    if not len(outside):
        return 0.0
    last = outside[-1]
    if t[last + 1] - start > 0.9 * (stop - start):
        raise ValueError("the waveform had not settled for the last tenth of the window")
    return float(t[last + 1] - start)


def average(time, value, start, stop):
    """Mean of the waveform over a window, by the trapezoid rule."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the waveform")
    return integral(time, value, start, stop) / (stop - start)


def integral(time, value, start, stop):
    """Integral of the waveform over a window, by the trapezoid rule (charge from a current)."""
    time, value = _checked(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} lies outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2)


def settled_from(instants, values, tolerance):
    """First instant from which every later sample stays within tolerance of the last, relative to it."""
    instants, values = _checked(instants, values)
    final = values[-1]
    if final == 0:
        raise ValueError("the final value is zero, so a relative band has no width")
    outside = np.flatnonzero(np.abs(values - final) > tolerance * abs(final))
    if not len(outside):
        return float(instants[0])
    if outside[-1] >= len(values) - 2:
        raise ValueError("the waveform had not settled by its last two samples")
    return float(instants[outside[-1] + 1])
