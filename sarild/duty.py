"""Duty cycle of a settled clock."""

from dataclasses import dataclass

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


LAST_EDGE_PERIODS = 1.5  # a clock that still runs has both edges inside the last 1.5 periods


def steady_duty(time, value, level, cycles, stop, tolerance=0.002):
    """Duty cycle over the last CYCLES cycles of a run that must reach STOP and have settled.

    The clock must still run at the end: its last rising and falling edges
    lie within LAST_EDGE_PERIODS periods of the waveform's end, the period
    being the mean of the last CYCLES cycles. The duty of the last window
    may differ from the window before it by at most TOLERANCE (a fraction,
    so 0.002 is 0.2 points).
    """
    time, value = waveform(time, value)
    if time[-1] < stop - 1e-3 * (stop - time[0]):
        raise MeasureError(f"waveform ends at {time[-1]:g} s, before the stop time {stop:g} s")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < cycles + 1 or falls.size == 0:
        raise MeasureError(f"only {rises.size} rising and {falls.size} falling crossings, "
                           f"{cycles + 1} rising needed")
    period = (rises[-1] - rises[-cycles - 1]) / cycles
    for kind, last in (("rising", rises[-1]), ("falling", falls[-1])):
        if time[-1] - last > LAST_EDGE_PERIODS * period:
            raise MeasureError(f"the last {kind} edge is at {last:g} s, {(time[-1] - last) / period:.1f} "
                               f"periods before the end at {time[-1]:g} s: the clock has stopped")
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


# SETTLING

def cycle_duties(time, value, level):
    """Start time and duty cycle of every whole cycle, rising crossing to rising crossing.

    A start-up glitch splits a cycle in two, and both read far from any band.
    """
    time, value = waveform(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    if rises.size < 2:
        raise MeasureError(f"only {rises.size} rising crossings, no whole cycle")
    duties = np.empty(rises.size - 1)
    for index, (first, last) in enumerate(zip(rises[:-1], rises[1:])):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise MeasureError("a cycle without exactly one falling crossing")
        duties[index] = (inside[0] - first) / (last - first)
    return rises[:-1], duties


@dataclass
class Settling:
    time: float  # start of the first cycle of the run that stays inside, nan when not settled
    reason: str = ""
    first_cycle: bool = False  # inside from the first whole cycle on

    @property
    def settled(self):
        return not self.reason


def settling(starts, duties, low, high, cycles):
    """When the per-cycle duty enters the band LOW to HIGH and stays there to the end.

    At least CYCLES cycles must lie inside at the end, otherwise the run is
    too short to show it and the result says why.
    """
    starts = np.asarray(starts, dtype=float)
    duties = np.asarray(duties, dtype=float)
    if starts.ndim != 1 or starts.shape != duties.shape or starts.size == 0:
        raise MeasureError("cycle starts and duties must be equal 1-D arrays of one or more cycles")
    if not np.all(np.isfinite(starts)) or np.any(np.diff(starts) <= 0):
        raise MeasureError("cycle starts must be finite and increasing")
    if not low < high or cycles < 1:
        raise MeasureError("the band must have low below high, and cycles must be at least 1")
    outside = np.nonzero(~((duties >= low) & (duties <= high)))[0]
    first = outside[-1] + 1 if outside.size else 0
    inside = starts.size - first
    band = f"{low * 100:.2f} to {high * 100:.2f} %"
    if inside == 0:
        return Settling(np.nan, f"the last cycle is outside {band}")
    if inside < cycles:
        return Settling(np.nan, f"inside {band} for only the last {inside} cycles, {cycles} needed")
    return Settling(float(starts[first]), first_cycle=bool(first == 0))


# CORRECTION RANGE

def correction_range(points, low, high, centre=0.5):
    """Lowest and highest input duty of the unbroken run of passing points around CENTRE.

    POINTS holds (input duty, output duty) pairs in any order, the output None
    where it could not be measured, which counts as outside LOW to HIGH. The
    point nearest CENTRE must pass. Returns the two input duties and whether
    each is the end of the sweep.
    """
    if not points:
        raise MeasureError("no sweep points")
    inputs = np.array([entry[0] for entry in points], dtype=float)
    if not np.all(np.isfinite(inputs)):
        raise MeasureError("an input duty is not finite")
    if np.unique(inputs).size != inputs.size:
        raise MeasureError("two sweep points have the same input duty")
    order = np.argsort(inputs)
    inputs = inputs[order]
    outputs = [points[index][1] for index in order]
    passing = np.array([output is not None and np.isfinite(output) and low <= output <= high
                        for output in outputs])
    middle = int(np.argmin(np.abs(inputs - centre)))
    if not passing[middle]:
        raise MeasureError(f"the point nearest {centre * 100:.0f} % (input {inputs[middle] * 100:.2f} %) "
                           f"is outside {low * 100:.0f} to {high * 100:.0f} %")
    bottom = top = middle
    while bottom > 0 and passing[bottom - 1]:
        bottom -= 1
    while top < inputs.size - 1 and passing[top + 1]:
        top += 1
    return float(inputs[bottom]), float(inputs[top]), bottom == 0, top == inputs.size - 1
