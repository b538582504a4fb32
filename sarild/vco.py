"""Tuning-curve figures for the VCO bench."""

import numpy as np
from scipy.optimize import least_squares

from sarild.measure import MeasureError, frequency as crossing_frequency


def _table(vctrl, frequency):
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2:
        raise MeasureError("vctrl must be a 1-D array of two or more points")
    if frequency.ndim != 2 or frequency.shape[1] != vctrl.size or frequency.shape[0] < 1:
        raise MeasureError(f"frequency must be codes x {vctrl.size}, got {frequency.shape}")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(frequency))):
        raise MeasureError("tuning table holds a non-finite point")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl does not increase")
    if np.any(frequency <= 0):
        raise MeasureError("tuning table holds a frequency of zero or less")
    return vctrl, frequency


def _inside(vctrl, low, high):
    keep = (vctrl >= low - 1e-9) & (vctrl <= high + 1e-9)
    if not (np.any(np.isclose(vctrl, low)) and np.any(np.isclose(vctrl, high))):
        raise MeasureError(f"table has no point at {low:g} V or {high:g} V")
    return keep


def code_ranges(vctrl, frequency, low, high):
    """Lowest and highest frequency of each code with vctrl within LOW..HIGH."""
    vctrl, frequency = _table(vctrl, frequency)
    keep = _inside(vctrl, low, high)
    inside = frequency[:, keep]
    return inside.min(axis=1), inside.max(axis=1)


def bank_span(vctrl, frequency, low, high):
    """Lowest and highest frequency over every code within the control range."""
    bottom, top = code_ranges(vctrl, frequency, low, high)
    return bottom.min(), top.max()


def overlaps_pct(vctrl, frequency, low, high):
    """Overlap of codes k and k+1, in percent of the middle of the shared span.

    A gap between two codes gives a negative overlap.
    """
    bottom, top = code_ranges(vctrl, frequency, low, high)
    if bottom.size < 2:
        raise MeasureError("overlap needs two or more codes")
    shared_low = np.maximum(bottom[:-1], bottom[1:])
    shared_high = np.minimum(top[:-1], top[1:])
    middle = 0.5 * (shared_low + shared_high)
    return (shared_high - shared_low) / middle * 100.0


def overlap_min_pct(vctrl, frequency, low, high):
    return float(np.min(overlaps_pct(vctrl, frequency, low, high)))


def code_steps_pct(vctrl, frequency, at):
    """Step between adjacent codes at vctrl AT, in percent of their mean."""
    vctrl, frequency = _table(vctrl, frequency)
    match = np.nonzero(np.isclose(vctrl, at))[0]
    if match.size != 1:
        raise MeasureError(f"table has no point at {at:g} V")
    column = frequency[:, match[0]]
    if column.size < 2:
        raise MeasureError("code steps need two or more codes")
    return np.abs(np.diff(column)) / (0.5 * (column[:-1] + column[1:])) * 100.0


def kvco(vctrl, frequency_row, low=0.6, high=1.2):
    """Mean gain over LOW..HIGH and the largest deviation of a local slope from it.

    Returns (gain in Hz/V, deviation in percent of the mean gain).
    """
    vctrl, table = _table(vctrl, np.atleast_2d(frequency_row))
    if table.shape[0] != 1:
        raise MeasureError("kvco takes one code")
    row = table[0]
    keep = _inside(vctrl, low, high)
    points, values = vctrl[keep], row[keep]
    if points.size < 2:
        raise MeasureError("kvco needs two or more points")
    mean = (values[-1] - values[0]) / (points[-1] - points[0])
    if mean == 0:
        raise MeasureError("no tuning over the kvco span")
    local = np.diff(values) / np.diff(points)
    return mean, float(np.max(np.abs(local - mean)) / abs(mean) * 100.0)


def nearest_code(vctrl, frequency, target, at):
    """The code whose frequency at vctrl AT lies nearest TARGET."""
    vctrl, frequency = _table(vctrl, frequency)
    match = np.nonzero(np.isclose(vctrl, at))[0]
    if match.size != 1:
        raise MeasureError(f"table has no point at {at:g} V")
    return int(np.argmin(np.abs(frequency[:, match[0]] - target)))


def setting_for(vctrl, frequency, target, low, high):
    """Code and vctrl that give TARGET, the vctrl nearest the middle of LOW..HIGH.

    vctrl is interpolated linearly on each code's curve. Raises when no code
    reaches TARGET within the control range.
    """
    vctrl, frequency = _table(vctrl, frequency)
    keep = _inside(vctrl, low, high)
    points = vctrl[keep]
    middle = 0.5 * (low + high)
    best = None
    for code, row in enumerate(frequency[:, keep]):
        for index in range(points.size - 1):
            f0, f1 = row[index], row[index + 1]
            if min(f0, f1) <= target <= max(f0, f1) and f0 != f1:
                found = points[index] + (target - f0) * (points[index + 1] - points[index]) / (f1 - f0)
                if best is None or abs(found - middle) < abs(best[1] - middle):
                    best = (code, float(found))
    if best is None:
        raise MeasureError(f"no code reaches {target:g} within {low:g} to {high:g} V")
    return best


def amplitude(time, value, start):
    """Half the peak-to-peak of VALUE after START."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be equal 1-D arrays")
    window = value[time >= start]
    if window.size < 3 or not np.all(np.isfinite(window)):
        raise MeasureError(f"no usable points after {start:g} s")
    return 0.5 * (window.max() - window.min())


def oscillation(time, difference, settle, window=2e-9, minimum=0.15):
    """Frequency and amplitude of a steady oscillation after SETTLE.

    The amplitude over the last WINDOW must reach MINIMUM volts and 0.9 of the
    amplitude over the first WINDOW after SETTLE, because a kicked tank rings
    on for a few nanoseconds even when the pair cannot sustain it.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    found = crossing_frequency(time, difference, 0.0, start=settle, minimum_cycles=10)
    early = amplitude(time[time <= settle + window], difference[time <= settle + window], settle)
    late = amplitude(time, difference, time[-1] - window)
    if late < minimum or late < 0.9 * early:
        raise MeasureError(f"no steady oscillation (amplitude {early:.3f} V, then {late:.3f} V)")
    return found, late


def steps_per_cycle(frequency, step, minimum=50):
    """Raise when a transient at STEP gave fewer than MINIMUM points a cycle of FREQUENCY."""
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(step) and step > 0):
        raise MeasureError(f"frequency {frequency!r} or step {step!r} is not positive")
    steps = 1.0 / (frequency * step)
    if steps < minimum * (1 - 1e-6):
        raise MeasureError(f"{steps:.1f} steps a cycle at {frequency / 1e9:.4f} GHz, under {minimum}")
    return steps


def codes_reaching(vctrl, frequency, target, low, high):
    """Rows whose frequency range within LOW..HIGH holds TARGET."""
    bottom, top = code_ranges(vctrl, frequency, low, high)
    if not np.isfinite(target) or target <= 0:
        raise MeasureError(f"target must be a positive frequency, got {target!r}")
    return [int(row) for row in np.nonzero((bottom <= target) & (target <= top))[0]]


def reach(vctrl, frequency_row, setting, low, high):
    """Frequency the loop can move up and down from SETTING before vctrl leaves LOW..HIGH.

    Interpolated linearly on one code's curve. The sense of the curve does not
    matter, so a falling curve reaches up towards LOW.
    """
    vctrl, table = _table(vctrl, np.atleast_2d(frequency_row))
    if table.shape[0] != 1:
        raise MeasureError("reach takes one code")
    keep = _inside(vctrl, low, high)
    if not (np.isfinite(setting) and low <= setting <= high):
        raise MeasureError(f"setting {setting!r} V lies outside {low:g} to {high:g} V")
    points, row = vctrl[keep], table[0][keep]
    here = np.interp(setting, points, row)
    return float(row.max() - here), float(here - row.min())


def drift_budget(up, down, spread=8e6):
    """Drift at a fixed code that the loop can still take up, in Hz.

    The drift can go either way between calibration and use, so the smaller
    reach counts, less half the spread that the loop must also follow.
    """
    if not (np.isfinite(up) and np.isfinite(down)) or up < 0 or down < 0:
        raise MeasureError(f"reach must be finite and not negative, got {up!r} and {down!r}")
    return min(up, down) - spread


def sensor_moved(cold, hot, minimum):
    """Raise unless the sensor voltage fell by MINIMUM or more from COLD to HOT."""
    if not (np.isfinite(cold) and np.isfinite(hot)):
        raise MeasureError("temperature sensor reading is not finite")
    if cold - hot < minimum:
        raise MeasureError(f"temperature did not change (sensor {cold:.4f} V cold, {hot:.4f} V hot)")


def curve_figures(code, points, first=0):
    """Figure lines of one code's measured (vctrl, Hz) points, numbered on from FIRST.

    Each point gives tune_cCC_pP_v and tune_cCC_pP_ghz, so the curves can be drawn from
    the log alone.
    """
    lines = []
    for index, (vctrl, frequency) in enumerate(points, first):
        if not (np.isfinite(vctrl) and np.isfinite(frequency) and frequency > 0):
            raise MeasureError(f"code {code}: point ({vctrl!r} V, {frequency!r} Hz) is not a tuning point")
        lines += [f"tune_c{code:02d}_p{index}_v = {vctrl:.4f}",
                  f"tune_c{code:02d}_p{index}_ghz = {frequency / 1e9:.5f}"]
    return lines


# STEP RESPONSE
def cycles_gained(stepped, held, times):
    """VCO cycles that the stepped copy has gained on the held one at TIMES, from their rising edges."""
    stepped = np.asarray(stepped, dtype=float)
    held = np.asarray(held, dtype=float)
    times = np.asarray(times, dtype=float)
    for name, edges in (("stepped", stepped), ("held", held)):
        if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasureError(f"the {name} VCO needs three or more increasing edges")
        if times.min() < edges[0] or times.max() > edges[-1]:
            raise MeasureError(f"the {name} VCO's edges do not cover {times.min():g} to {times.max():g} s")
    return np.interp(times, stepped, np.arange(stepped.size)) - np.interp(times, held, np.arange(held.size))


def step_gains(stepped, held, step_at, volts, span, period):
    """Frequency change over each PERIOD of SPAN after a vctrl step of VOLTS, per volt.

    The two copies must run alike before the step, so the copy held at the
    start voltage takes the start-up drift out. Returns (time of each VCO
    edge of the stepped copy after the step, cycles gained there, mean gain
    in Hz/V over each whole PERIOD).
    """
    if not (np.isfinite(volts) and volts != 0 and span > period > 0):
        raise MeasureError("the step must be nonzero and the span longer than one period")
    before = cycles_gained(stepped, held, np.array([step_at - period, step_at]))
    stepped = np.asarray(stepped, dtype=float)
    times = stepped[(stepped > step_at) & (stepped <= step_at + span)]
    gained = cycles_gained(stepped, held, times) - before[1]
    if abs(before[1] - before[0]) > 1e-3:
        raise MeasureError(f"the copies part by {before[1] - before[0]:.4f} cycles before the step")
    ends = step_at + period * np.arange(int(round(span / period)) + 1)
    counts = cycles_gained(stepped, held, ends) - before[1]
    return times, gained, np.diff(counts) / period / volts


def lag_fit(times, gained, volts):
    """Static gain and one slow part of a VCO's step from the cycles gained after it.

    The frequency change is taken as gain * volts * (1 - share * exp(-t / tau)),
    and a constant absorbs any part faster than the first cycles. Returns
    (gain in Hz/V, share, tau in s, largest residual in cycles).
    """
    times = np.asarray(times, dtype=float)
    gained = np.asarray(gained, dtype=float)
    if times.shape != gained.shape or times.size < 20 or not np.all(np.isfinite(gained)):
        raise MeasureError("need twenty or more finite points of the step")
    scale = np.abs(gained).max() / (volts * times.max())

    def cycles(values, t):
        gain, share, tau, offset = values
        return gain * volts * (t - share * tau * -np.expm1(-t / tau)) + offset

    fit = least_squares(lambda values: cycles(values, times) - gained,
                        [scale, 0.1, 0.2 * times.max(), 0.0],
                        bounds=([0, 0, 1e-10, -np.inf], [np.inf, 0.9, 10 * times.max(), np.inf]),
                        x_scale=[scale, 0.1, 0.2 * times.max(), 1e-3])
    if not fit.success:
        raise MeasureError("the step does not fit a static gain and one slow part")
    gain, share, tau, _ = fit.x
    return float(gain), float(share), float(tau), float(np.abs(fit.fun).max())
