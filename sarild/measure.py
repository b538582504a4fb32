"""Waveform measurements shared by the benches."""

import numpy as np


class MeasureError(ValueError):
    pass


def waveform(time, value):
    """TIME and VALUE as float arrays, checked to be one finite, increasing waveform."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal 1-D arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite point")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which VALUE crosses LEVEL, by linear interpolation."""
    time, value = waveform(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0, minimum_cycles=4):
    """Mean frequency from rising crossings after START."""
    edges = crossings(time, value, level)
    edges = edges[edges >= start]
    if edges.size < minimum_cycles + 1:
        raise MeasureError(f"only {edges.size} rising crossings after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, value, level, start=0.0, minimum_cycles=4):
    """High time over period, averaged over whole cycles after START."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if rises.size < minimum_cycles + 1:
        raise MeasureError(f"only {rises.size} rising crossings after {start:g} s")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise MeasureError("a cycle without exactly one falling crossing")
        high += inside[0] - first
    return high / (rises[-1] - rises[0])
