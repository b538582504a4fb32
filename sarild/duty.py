"""Duty cycle of a settled clock."""

import numpy as np

from sarild.ilfd import lock_state
from sarild.measure import MeasureError, crossings, duty_cycle, waveform


def settled_duty(time, value, level, cycles):
    """Duty cycle over the last CYCLES whole cycles of the waveform."""
    rises = crossings(time, value, level, "rise")
    if rises.size < cycles + 1:
        raise MeasureError(f"only {rises.size} rising crossings, {cycles + 1} needed")
    return duty_cycle(time, value, level, start=rises[-cycles - 1], minimum_cycles=cycles)


def window_duties(time, value, level, cycles, windows=2):
    """Duty cycle of each of the last WINDOWS spans of CYCLES whole cycles, oldest first."""
    if cycles < 1 or windows < 1:
        raise MeasureError("cycles and windows must be at least 1")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < windows * cycles + 1:
        raise MeasureError(f"only {rises.size} rising crossings, {windows * cycles + 1} needed")
    rises = rises[-windows * cycles - 1:]
    result = []
    for window in range(windows):
        edges = rises[window * cycles:(window + 1) * cycles + 1]
        high = 0.0
        for first, last in zip(edges[:-1], edges[1:]):
            inside = falls[(falls > first) & (falls < last)]
            if inside.size != 1:
                raise MeasureError("a cycle without exactly one falling crossing")
            high += inside[0] - first
        result.append(high / (edges[-1] - edges[0]))
    return np.array(result)


def steady_duty(time, value, level, cycles, stop, tolerance=0.002):
    """Duty cycle over the last CYCLES cycles of a run that must reach STOP and have settled.

    The duty of the last window may differ from the window before it by at
    most TOLERANCE (a fraction, so 0.002 is 0.2 points).
    """
    time, value = waveform(time, value)
    if time[-1] < stop - 1e-3 * (stop - time[0]):
        raise MeasureError(f"waveform ends at {time[-1]:g} s, before the stop time {stop:g} s")
    earlier, last = window_duties(time, value, level, cycles, 2)
    if abs(last - earlier) > tolerance:
        raise MeasureError(f"duty still moves: {earlier * 100:.2f} % then {last * 100:.2f} % "
                           f"over the last two windows of {cycles} cycles")
    return float(last)


def halving(time, output, source, cycles, drift_limit=1.0, tolerance=1e-3):
    """Lock state of a differential OUTPUT against a differential SOURCE at twice its frequency.

    Judged over the last CYCLES output cycles, both read at zero.
    """
    return lock_state(time, output, source, ratio=2, cycles=cycles, drift_limit=drift_limit,
                      tolerance=tolerance, level=0.0)
