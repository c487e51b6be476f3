"""Waveform measurements"""

import numpy as np


class MeasureError(Exception):
    """A measurement that found nothing to measure."""


def crossings(time, values, level, edge="rise"):
    """Times at which values cross level, linearly interpolated; edge is rise, fall or either."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays of two points or more")
    above = values >= level
    step = np.flatnonzero(above[1:] != above[:-1])
    if edge == "rise":
        step = step[above[step + 1]]
    elif edge == "fall":
        step = step[~above[step + 1]]
    elif edge != "either":
        raise MeasureError(f"edge is rise, fall or either, not {edge}")
    fraction = (level - values[step]) / (values[step + 1] - values[step])
    return time[step] + fraction * (time[step + 1] - time[step])


def value_at(time, values, when):
    """Values at the given times, linearly interpolated."""
    time = np.asarray(time, float)
    when = np.asarray(when, float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError(f"a time outside the run ({time[0]:g} to {time[-1]:g} s)")
    return np.interp(when, time, values)


def first_after(times, start, stop):
    """The first time in the window [start, stop), or None."""
    inside = [time for time in times if start <= time < stop]
    return inside[0] if inside else None


def last_in(times, start, stop):
    """The last time in the window [start, stop), or None."""
    inside = [time for time in times if start <= time < stop]
    return inside[-1] if inside else None


def time_to(time, values, threshold):
    """The first time at which values reach threshold, rising."""
    found = crossings(time, values, threshold, "rise")
    if np.asarray(values)[0] >= threshold:
        return float(time[0])
    if not len(found):
        raise MeasureError(f"never reaches {threshold:g}")
    return float(found[0])


def average(time, values, start, stop):
    """The mean of values over [start, stop], by the trapezoidal rule."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.trapezoid(samples, points) / (stop - start))


def minimum(time, values, start, stop):
    """The lowest of values over [start, stop], counting the interpolated ends."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run")
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return float(min(ends.min(), inside.min() if len(inside) else np.inf))


def worst(labelled, pick="min"):
    """The worst (value, label) of labelled pairs: the smallest with pick=min, else the largest."""
    pairs = list(labelled)
    if not pairs:
        raise MeasureError("nothing to pick a worst from")
    if pick not in ("min", "max"):
        raise MeasureError(f"pick is min or max, not {pick}")
    return (min if pick == "min" else max)(pairs, key=lambda pair: pair[0])
