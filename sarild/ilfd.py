"""Lock judgement, lock-edge bisection and code windows for the ILFD bench."""

from dataclasses import dataclass

import numpy as np

from sarild.measure import MeasureError, crossings, frequency


@dataclass
class LockState:
    locked: bool
    period_ratio: float  # output period over input period
    drift_deg: float  # output phase drift against the input over the judged cycles


def lock_state(time, output, reference, ratio=2, cycles=50, drift_limit=1.0, tolerance=1e-3):
    """Judge the last CYCLES output cycles against the reference.

    Locked means the output period is RATIO input periods within TOLERANCE and
    the output phase, taken against the reference, drifts by less than
    DRIFT_LIMIT degrees over those cycles. Both waveforms are differential and
    cross zero. An output with too few cycles is unlocked. A reference with too
    few cycles, or garbled arrays, raise MeasureError.
    """
    time = np.asarray(time, dtype=float)
    edges = crossings(time, output, 0.0)
    reference_edges = crossings(time, reference, 0.0)
    if reference_edges.size < 2 * ratio:
        raise MeasureError(f"reference has only {reference_edges.size} rising crossings")
    if edges.size < cycles + 1:
        return LockState(False, float("nan"), float("nan"))

    # JUDGED CYCLES
    edges = edges[-(cycles + 1):]
    inside = reference_edges[(reference_edges >= edges[0]) & (reference_edges <= edges[-1])]
    if inside.size < 2 or reference_edges[0] > edges[0] or reference_edges[-1] < edges[-2]:
        raise MeasureError("reference does not cover the judged output cycles")
    index = np.arange(edges.size)
    output_period = np.polyfit(index, edges, 1)[0]
    reference_period = np.polyfit(np.arange(inside.size), inside, 1)[0]
    period_ratio = output_period / reference_period

    # PHASE AGAINST THE REFERENCE
    phase = 2 * np.pi * (edges - inside[0]) / (ratio * reference_period)
    phase = np.unwrap(np.mod(phase, 2 * np.pi))
    slope = np.polyfit(index, np.degrees(phase), 1)[0]
    drift = abs(slope) * cycles

    locked = abs(period_ratio / ratio - 1) < tolerance and drift < drift_limit
    return LockState(bool(locked), float(period_ratio), float(drift))


def search_edge(is_locked, inside, far, limit, resolution, margin):
    """Lock edge between a locking frequency INSIDE and FAR, beyond the row LIMIT.

    FAR is tried first. If it locks, the edge lies past the search span and
    (FAR, None, True) is returned. Otherwise the bracket is bisected until it is
    no wider than RESOLUTION, or until its locking end is past LIMIT by MARGIN
    or more, since a finer edge there cannot change the row. Returns (last
    locking, last failing, False).
    """
    if inside == far:
        raise ValueError("inside and far must differ")
    if resolution <= 0 or margin < 0:
        raise ValueError("resolution must be positive and margin not negative")
    direction = 1.0 if far > inside else -1.0
    if is_locked(far):
        return far, None, True
    outside = far
    while abs(outside - inside) > resolution and (inside - limit) * direction < margin:
        middle = 0.5 * (inside + outside)
        if is_locked(middle):
            inside = middle
        else:
            outside = middle
    return inside, outside, False


def find_window(is_locked, start, codes=16, pool=None):
    """Search the DAC codes for the run of locking codes, as the calibration does.

    The search starts at START, moves outwards until a code locks, then walks
    down and up until a code fails or the range ends (both walks at once when
    an executor POOL is given). Returns (first, last, middle, results) with
    middle the lower middle of the run, or None for the first three when no
    code locks. RESULTS maps each code tried to its state.
    """
    if not 0 <= start < codes:
        raise ValueError(f"start code {start} outside 0..{codes - 1}")
    results = {}

    def locks(code):
        if code not in results:
            results[code] = bool(is_locked(code))
        return results[code]

    # FIRST LOCKING CODE
    order = [start]
    for step in range(1, codes):
        order += [code for code in (start - step, start + step) if 0 <= code < codes]
    seed = next((code for code in order if locks(code)), None)
    if seed is None:
        return None, None, None, results

    # WALK OUT
    def walk(step):
        code = seed
        while 0 <= code + step < codes and locks(code + step):
            code += step
        return code

    if pool is None:
        first, last = walk(-1), walk(1)
    else:
        first, last = pool.map(walk, (-1, 1))
    return first, last, (first + last) // 2, results


def free_frequency(time, output, start, minimum_swing):
    """Frequency of a differential output after START, which must swing MINIMUM_SWING peak to peak.

    A dead oscillator still crosses zero on its decaying ring and on numerical
    noise, so its crossings are never taken as a frequency.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.shape != output.shape or time.size < 3:
        raise MeasureError("time and output must be equal arrays of three or more points")
    tail = output[time >= start]
    if tail.size < 3 or not np.all(np.isfinite(tail)):
        raise MeasureError(f"no finite samples after {start:g} s")
    swing = float(tail.max() - tail.min())
    if swing < minimum_swing:
        raise MeasureError(f"output swings {swing:.3g} V, under {minimum_swing:g} V")
    return frequency(time, output, 0.0, start=start)


def smallest_step(frequencies):
    """Smallest absolute step between adjacent codes, and the code below it."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or not np.all(np.isfinite(frequencies)):
        raise MeasureError("need two or more finite frequencies")
    steps = np.abs(np.diff(frequencies))
    code = int(np.argmin(steps))
    return float(steps[code]), code


def longest_live_run(frequencies):
    """Slice of the longest run of adjacent codes with a finite frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise MeasureError("need a frequency for each code")
    best, start = slice(0, 0), None
    for code, live in enumerate(np.append(np.isfinite(frequencies), False)):
        if live and start is None:
            start = code
        elif not live and start is not None:
            if code - start > best.stop - best.start:
                best = slice(start, code)
            start = None
    return best


def worst_edges(lows, highs):
    """Worst lock edges over several calibrations: the highest lower edge and the lowest upper edge."""
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.size == 0 or lows.shape != highs.shape:
        raise MeasureError("need one lower and one upper edge for each calibration")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))) or np.any(lows >= highs):
        raise MeasureError("every lower edge must be finite and below its upper edge")
    return float(lows.max()), float(highs.min())
