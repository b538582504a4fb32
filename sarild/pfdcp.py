"""Measurements for the detector and charge pump bench."""

import numpy as np

from sarild.measure import MeasureError, crossings, waveform


def charge(time, current, start, stop):
    """Integral of CURRENT from START to STOP, which must lie inside the waveform."""
    time, current = waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))


def bisect_zero(function, low, high, steps):
    """Root of an increasing or decreasing FUNCTION between LOW and HIGH, after STEPS halvings.

    The ends must give values of opposite sign. The root is interpolated on the last bracket.
    """
    if steps < 1:
        raise ValueError("steps must be at least 1")
    value_low, value_high = function(low), function(high)
    if not (np.isfinite(value_low) and np.isfinite(value_high)):
        raise MeasureError("function is not finite at the bracket")
    if value_low == 0:
        return low
    if value_high == 0:
        return high
    if np.sign(value_low) == np.sign(value_high):
        raise MeasureError(f"no sign change between {low:g} ({value_low:g}) and {high:g} ({value_high:g})")
    for _ in range(steps):
        middle = (low + high) / 2
        value = function(middle)
        if not np.isfinite(value):
            raise MeasureError(f"function is not finite at {middle:g}")
        if value == 0:
            return middle
        if np.sign(value) == np.sign(value_low):
            low, value_low = middle, value
        else:
            high, value_high = middle, value
    return low - value_low * (high - low) / (value_high - value_low)


def pulse_widths(time, value, level, start=0.0):
    """Widths of the high pulses that both rise and fall after START."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def count_pulses(time, value, level):
    """Number of rising crossings of LEVEL."""
    return int(crossings(time, value, level, "rise").size)


def largest_excursion(time, value, start, stop, reference):
    """Signed largest distance of VALUE from REFERENCE between START and STOP."""
    time, value = waveform(time, value)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    distance = value[inside] - reference
    return float(distance[np.argmax(np.abs(distance))])


def running_mean(time, value, span):
    """Mean of VALUE over the SPAN before each time point, from one SPAN after the start."""
    time, value = waveform(time, value)
    if not 0 < span < time[-1] - time[0]:
        raise MeasureError(f"span {span:g} s does not fit the waveform")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    later = time[time >= time[0] + span]
    return later, (np.interp(later, time, area) - np.interp(later - span, time, area)) / span


def worst_mismatch(up, down):
    """Largest |up - down| over their mean, in percent, over matching operating points."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0 or not np.all(np.isfinite(up) & np.isfinite(down)):
        raise MeasureError("up and down currents must be equal, finite and non-empty")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is not positive, so a switch or sign is wrong")
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


def slope(offsets, charges):
    """Least-squares slope of charge against offset."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2 or np.ptp(offsets) == 0:
        raise MeasureError("need two or more distinct offsets")
    return float(np.polyfit(offsets, charges, 1)[0])


def dead_zone(offsets, charges, gain, tolerance=0.5):
    """Largest |offset| whose charge step from offset zero misses GAIN * offset by over TOLERANCE.

    OFFSETS must hold zero. Returns 0 when every nonzero offset gives a proportional charge.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise MeasureError("offsets and charges must be equal and finite")
    if not np.any(offsets == 0):
        raise MeasureError("the offsets must hold zero")
    if not gain > 0:
        raise MeasureError("gain must be positive")
    reference = charges[offsets == 0][0]
    worst = 0.0
    for offset, value in zip(offsets, charges):
        if offset == 0:
            continue
        expected = gain * offset
        if abs((value - reference) - expected) > tolerance * abs(expected):
            worst = max(worst, abs(offset))
    return worst
