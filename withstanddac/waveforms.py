"""Settling time, glitch area and switching times of transient records."""

import numpy as np

from .records import RecordError


def check_wave(time, value):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise RecordError("a waveform needs matching time and value columns of two points or more")
    if np.any(np.diff(time) < 0):
        raise RecordError("time runs backwards")
    return time, value


def window_mean(time, value, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    time, value = check_wave(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    grid = np.unique(np.concatenate([[start, stop], time[(time > start) & (time < stop)]]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def crossings(time, value, level, rising):
    """Every time that the waveform crosses level in the given direction, interpolated."""
    time, value = check_wave(time, value)
    above = value > level
    index = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising))
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def crossing(time, value, level, after, rising):
    """First time after 'after' that the waveform crosses level in the given direction."""
    found = crossings(time, value, level, rising)
    found = found[found > after]
    if found.size == 0:
        raise RecordError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")
    return found[0]


def settling_time(time, value, edge, stop, final, band):
    """Time from the edge to the last exit from final +- band, within [edge, stop]."""
    time, value = check_wave(time, value)
    if not time[0] <= edge < stop <= time[-1]:
        raise RecordError(f"window {edge:.4g} to {stop:.4g} s lies outside the record")
    inside = (time >= edge) & (time <= stop)
    t, v = time[inside], np.abs(value[inside] - final) - band
    if v[-1] > 0:
        raise RecordError(f"still {v[-1] + band:.4g} from the final value at the end of the window")
    out = np.flatnonzero(v > 0)
    if out.size == 0:
        return 0.0
    last = out[-1]
    exit_time = t[last] + v[last] / (v[last] - v[last + 1]) * (t[last + 1] - t[last])
    return exit_time - edge


def glitch_area(time, value, start, stop, step_time, before, after):
    """Area of |value - ideal| over [start, stop], the ideal stepping from before to after at step_time."""
    time, value = check_wave(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    if not start <= step_time <= stop:
        raise RecordError(f"the ideal step at {step_time:.4g} s lies outside the window")
    inside = time[(time > start) & (time < stop)]
    grid = np.unique(np.concatenate([[start, stop, step_time], inside]))
    wave = np.interp(grid, time, value)
    # the waveform is taken at both sides of the ideal step
    split = int(np.searchsorted(grid, step_time))
    t = np.concatenate([grid[:split + 1], grid[split:]])
    v = np.concatenate([wave[:split + 1], wave[split:]])
    ideal = np.concatenate([np.full(split + 1, before), np.full(grid.size - split, after)])
    error = v - ideal
    area = 0.0
    for k in range(t.size - 1):
        width, first, second = t[k + 1] - t[k], error[k], error[k + 1]
        if width <= 0:
            continue
        if first * second >= 0:
            area += width * (abs(first) + abs(second)) / 2
        else:
            # a sign change inside the interval: two triangles
            area += width * (first * first + second * second) / (2 * (abs(first) + abs(second)))
    return area


def half_swing_time(time, value, start, stop, before, after):
    """Last time in [start, stop] that the waveform crosses halfway from before to after.

    The last crossing is taken, so a kick against the direction of the change that crosses
    the half level and comes back does not count as the switching time.
    """
    time, value = check_wave(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    if not abs(after - before) > 0:
        raise RecordError(f"the waveform does not change between {start:.4g} and {stop:.4g} s")
    found = crossings(time, value, (before + after) / 2, after > before)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise RecordError(f"no crossing of {(before + after) / 2:.4g} between {start:.4g} and {stop:.4g} s")
    return found[-1]
