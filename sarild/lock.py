from pathlib import Path

import numpy as np

from sarild import mash


class LockError(ValueError):
    pass


def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise LockError(f"{name}: need two or more edges")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise LockError(f"{name}: edges must be finite and increasing")
    return values


def phase_errors(ref_edges, div_edges, period):
    """Divider edge time less its reference edge time, one value a divider cycle.

    Each divider edge is paired with the nearest reference edge. A positive
    error means the divider lags. The pairs must take consecutive reference
    edges, so that a slipped or missing edge raises.
    Returns (reference times, errors).
    """
    ref_edges = _edges(ref_edges, "reference")
    div_edges = _edges(div_edges, "divider")
    nearest = np.clip(np.searchsorted(ref_edges, div_edges), 1, ref_edges.size - 1)
    left = ref_edges[nearest - 1]
    right = ref_edges[nearest]
    index = np.where(div_edges - left < right - div_edges, nearest - 1, nearest)
    errors = div_edges - ref_edges[index]
    if np.any(np.abs(errors) >= period / 2):
        raise LockError("a divider edge lies half a period or more from every reference edge")
    if np.any(np.diff(index) != 1):
        raise LockError("divider and reference edges do not pair one to one (cycle slip)")
    return ref_edges[index], errors


def corrected_errors(errors, offsets, frac, period, width=mash.WIDTH):
    """Phase errors less the MASH's own quantisation phase.

    OFFSETS[k] is the MASH offset used by the divider cycle that starts at
    edge k. PERIOD is the divider's input period. The quantisation phase is
    taken about its mean, because the loop settles the mean error to its own
    static offset.
    """
    errors = np.asarray(errors, dtype=float)
    offsets = np.asarray(offsets)
    if offsets.size < errors.size - 1:
        raise LockError(f"{offsets.size} offsets for {errors.size} errors")
    phase = mash.quantisation_phase(offsets[:errors.size - 1], frac, period, width)
    return errors - (phase - phase.mean())


def is_locked(errors, window=50, limit=20e-12, about=0.0):
    """Within LIMIT of ABOUT over the last WINDOW cycles, and a fitted drift under LIMIT."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < window or not np.all(np.isfinite(errors)):
        raise LockError(f"need {window} finite errors, got {errors.size}")
    last = errors[-window:] - about
    slope = np.polyfit(np.arange(window), last, 1)[0]
    return bool(np.all(np.abs(last) <= limit) and abs(slope) * window < limit)


def settle_time(times, errors, limit=20e-12, about=0.0):
    """First time after which every error stays within LIMIT of ABOUT."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float) - about
    if times.shape != errors.shape or times.size < 2 or not np.all(np.isfinite(errors)):
        raise LockError("times and errors must be equal finite series")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] == errors.size - 1:
        raise LockError("the error is outside the limit at the end")
    return times[outside[-1] + 1]


def read_vcd(path):
    """Value changes of every one-bit signal in an ngspice VCD file.

    Returns {name: (times in seconds, values as '0', '1', 'x' or 'z')}.
    """
    path = Path(path)
    if not path.is_file():
        raise LockError(f"{path}: no such file")
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
    codes, changes = {}, {}
    unit = None
    time = None
    words = path.read_text().split()
    position = 0
    while position < len(words):
        word = words[position]
        if word in ("$date", "$version", "$comment"):
            while position < len(words) and words[position] != "$end":
                position += 1
        elif word == "$dumpvars":
            time = 0.0
        elif word == "$timescale":
            text = words[position + 1]
            if text.isdigit() and words[position + 2] in scale:
                unit = int(text) * scale[words[position + 2]]
            else:
                number = text.rstrip("fpnums")
                unit = int(number) * scale.get(text[len(number):], np.nan)
        elif word == "$var":
            if words[position + 2] != "1":
                raise LockError(f"{path}: only one-bit signals are read")
            codes[words[position + 3]] = words[position + 4]
            changes[words[position + 4]] = ([], [])
            position += 5
            continue
        elif word.startswith("#"):
            if unit is None or not np.isfinite(unit):
                raise LockError(f"{path}: no timescale before the first change")
            try:
                time = int(word[1:]) * unit
            except ValueError as error:
                raise LockError(f"{path}: garbled time {word!r}") from error
        elif word[0] in "01xzXZ" and len(word) > 1:
            code = word[1:]
            if code not in codes:
                raise LockError(f"{path}: unknown signal code {code!r}")
            if time is not None:
                changes[codes[code]][0].append(time)
                changes[codes[code]][1].append(word[0].lower())
        elif not word.startswith("$") and time is not None:
            raise LockError(f"{path}: garbled token {word!r}")
        position += 1
    if not changes or time is None:
        raise LockError(f"{path}: no signals or no changes")
    return {name: (np.array(times), np.array(values)) for name, (times, values) in changes.items()}


def rising_edges(changes, name):
    """Times at which NAME reaches 1 when it last held a defined 0.

    A 0-x-1 change counts once, at the 1.
    """
    if name not in changes:
        raise LockError(f"no signal {name}")
    times, values = changes[name]
    edges, last = [], None
    for time, value in zip(times, values):
        if value == "1" and last == "0":
            edges.append(time)
        if value in "01":
            last = value
    return np.array(edges)


def bus_value(changes, names, at):
    """Integer value of the bits NAMES (most significant first) just before each time in AT."""
    result = np.zeros(len(at), dtype=int)
    for name in names:
        if name not in changes:
            raise LockError(f"no signal {name}")
        times, values = changes[name]
        index = np.searchsorted(times, at, side="left") - 1
        if np.any(index < 0):
            raise LockError(f"{name} has no value before {at[0]:g} s")
        bits = values[index]
        if np.any((bits != "0") & (bits != "1")):
            raise LockError(f"{name} is unknown at a sampled time")
        result = 2 * result + (bits == "1")
    return result


# SETTLING RUN
def settle_judgement(errors, predicted, step, window=50, limit=20e-12):
    """Lock of a settling run against the lock point that the pump measurement predicts.

    ERRORS are the per-cycle errors less the MASH phase, from the first cycle
    after release. The run must start at least 0.8 STEP away from PREDICTED,
    and over the last WINDOW cycles every error must lie within LIMIT of
    PREDICTED with a fitted drift under LIMIT. A flat error at the start
    therefore reads unlocked.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 * window or not np.all(np.isfinite(errors)):
        raise LockError(f"need {2 * window} or more finite errors, got {errors.size}")
    if not (np.isfinite(predicted) and step > 0 and limit > 0):
        raise LockError("the predicted lock point, step and limit must be finite and positive")
    last = errors[-window:]
    start = errors[0] - predicted
    drift = np.polyfit(np.arange(window), last, 1)[0] * window
    locked = abs(start) >= 0.8 * step and is_locked(errors, window, limit, predicted)
    return {"locked": bool(locked), "measured": float(last.mean()), "start": float(start),
            "worst": float(np.abs(last - predicted).max()), "drift": float(drift)}


def covers(times, stop, period, margin=2):
    """Raise unless the compared cycles reach within MARGIN periods of STOP, so a cut trace fails."""
    times = np.asarray(times, dtype=float)
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise LockError("no compared cycles")
    if times[-1] < stop - margin * period:
        raise LockError(f"the compared cycles end at {times[-1] * 1e9:.2f} ns, "
                        f"before the stop time {stop * 1e9:.2f} ns")


# CYCLES ON TRANSISTORS
def held_slope(edges, period):
    """Drift of divider edges against a clock of PERIOD, in seconds a cycle, by a straight-line fit.

    EDGES are divider edges less the MASH phase, one a reference cycle.
    """
    edges = _edges(edges, "divider")
    if edges.size < 3:
        raise LockError("need three or more edges for a slope")
    cycles = np.arange(edges.size)
    return float(np.polyfit(cycles, edges - period * cycles, 1)[0])


def held_drift_ok(slope, limit):
    """True when the held divider drifts by at most LIMIT a cycle either way.

    SLOPE is held_slope's figure. A held loop that drifts more did not start
    in lock, and its correction would be judged beneath its own drift.
    """
    if not (np.isfinite(slope) and np.isfinite(limit)) or limit <= 0:
        raise LockError("the held slope must be finite and the limit finite and positive")
    return bool(abs(slope) <= limit)


def divider_cycles(div_edges, words, ilfd_edges, tolerance=1e-3):
    """Each divider cycle against its word times the ILFD period measured over that cycle.

    A divider edge follows the ILFD edge that triggered it by less than one
    ILFD period, so each cycle spans the ILFD periods between the last ILFD
    edges before its two divider edges. Their count must equal the word, and
    the cycle length must lie within TOLERANCE of the word times their mean.
    Returns (ok, largest relative deviation, counts).
    """
    div_edges = _edges(div_edges, "divider")
    ilfd_edges = _edges(ilfd_edges, "ILFD")
    words = np.asarray(words)
    if words.shape != (div_edges.size - 1,) or np.any(words <= 0):
        raise LockError(f"need one positive word for each of {div_edges.size - 1} divider cycles")
    last = np.searchsorted(ilfd_edges, div_edges, side="right") - 1
    if last[0] < 0:
        raise LockError("the ILFD trace starts after the first divider edge")
    if div_edges[-1] > ilfd_edges[-1] + np.diff(ilfd_edges).max():
        raise LockError("the ILFD trace ends before the last divider edge")
    counts = np.diff(last)
    if np.any(counts <= 0):
        return False, float("inf"), counts
    periods = (ilfd_edges[last[1:]] - ilfd_edges[last[:-1]]) / counts
    deviation = np.abs(np.diff(div_edges) / (words * periods) - 1)
    ok = bool(np.all(counts == words) and np.all(deviation <= tolerance))
    return ok, float(deviation.max()), counts


def ilfd_follows(ilfd_edges, vco_edges, limit=0.05):
    """ILFD edges against VCO edges: two VCO cycles between ILFD edges, at a steady phase.

    Each ILFD edge is placed on the VCO's own cycle count, by interpolation
    between the VCO edges around it. The count must advance by two at every
    ILFD edge and wander by no more than LIMIT of a VCO cycle over the trace.
    Returns (ok, wander in VCO cycles).
    """
    ilfd_edges = _edges(ilfd_edges, "ILFD")
    vco_edges = _edges(vco_edges, "VCO")
    index = np.searchsorted(vco_edges, ilfd_edges, side="right") - 1
    if index[0] < 0 or index[-1] + 1 >= vco_edges.size:
        raise LockError("the VCO trace does not cover the ILFD edges")
    position = index + (ilfd_edges - vco_edges[index]) / (vco_edges[index + 1] - vco_edges[index])
    residual = position - 2 * np.arange(position.size)
    wander = float(np.ptp(residual))
    steps = np.diff(position)
    return bool(np.all(np.abs(steps - 2) <= limit) and wander <= limit), wander


def correction(errors, held, model_slope, share=0.5):
    """Released error slope against the held slope, as a share of what the model predicts.

    ERRORS are the cycles after release less the MASH phase. The fitted slope
    must move from HELD (the same divider's drift before release) in the
    direction of MODEL_SLOPE by at least SHARE of its size. Returns (ok,
    released slope).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise LockError("need three or more finite errors")
    if not (np.isfinite(held) and np.isfinite(model_slope)) or model_slope == 0:
        raise LockError("the held slope and a nonzero model slope must be finite")
    released = float(np.polyfit(np.arange(errors.size), errors, 1)[0])
    moved = (released - held) * np.sign(model_slope)
    return bool(moved >= share * abs(model_slope)), released


def vctrl_follows(step, error_from_lock, kvco, minimum=1e-3):
    """True when vctrl stepped by MINIMUM or more in the sense that the error asks for.

    A late divider (positive error) asks for a faster VCO, so vctrl must rise
    when Kvco is positive.
    """
    if not all(np.isfinite(value) for value in (step, error_from_lock, kvco)):
        raise LockError("step, error and Kvco must be finite")
    asked = np.sign(error_from_lock) * np.sign(kvco)
    return bool(asked != 0 and step * asked >= minimum)


def step_error_pct(measured, modelled, step):
    """Largest difference between two error series, as a percentage of STEP."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.ndim != 1 or measured.size == 0:
        raise LockError("the two responses must be equal series")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled)) and step > 0):
        raise LockError("responses must be finite and the step positive")
    return float(np.abs(measured - modelled).max() / step * 100)


def model_tracking_pct(measured, modelled, nominal):
    """Largest difference between two error series, as a percentage of what NOMINAL moves.

    NOMINAL is the model's response over the same cycles from the nominal step,
    and its largest excursion from its first value is the scale, so a loop that
    corrects at another rate than the model reads a share of its own movement
    rather than of the step.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    nominal = np.asarray(nominal, dtype=float)
    if not (measured.shape == modelled.shape == nominal.shape) or measured.ndim != 1 or measured.size < 2:
        raise LockError("the measured, modelled and nominal responses must be equal series of two or more")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled)) and np.all(np.isfinite(nominal))):
        raise LockError("responses must be finite")
    movement = np.abs(nominal - nominal[0]).max()
    if not movement > 0:
        raise LockError("the model does not move from the nominal step")
    return float(np.abs(measured - modelled).max() / movement * 100)


def start_within(miss, limit):
    """True when the start lies within LIMIT of the nominal step either way."""
    if not (np.isfinite(miss) and np.isfinite(limit)) or limit <= 0:
        raise LockError("the start miss must be finite and the limit finite and positive")
    return bool(abs(miss) <= limit)
