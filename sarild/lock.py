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
