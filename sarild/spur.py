"""Reference spur from the ripple on the VCO control and the measured VCO gain."""

import numpy as np

from sarild.measure import MeasureError, waveform


def tone_amplitude(time, value, frequency, start, stop, harmonics=4, order=2):
    """Peak amplitude of the FREQUENCY component of VALUE between START and STOP.

    A least-squares fit of a polynomial trend of ORDER and of the first HARMONICS
    harmonics of FREQUENCY, so that a slow drift of the control does not leak into
    the tone. Returns (amplitude, trend slope at the middle of the window).
    """
    time, value = waveform(time, value)
    if not frequency > 0 or harmonics < 1 or order < 0:
        raise MeasureError("frequency, harmonics and order must be positive")
    if not start < stop:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"waveform {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    if (stop - start) * frequency < 2 - 1e-9:
        raise MeasureError("the window holds fewer than two cycles of the tone")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20 * (stop - start) * frequency * harmonics:
        raise MeasureError("too few points a cycle for the harmonics fitted")
    middle = (start + stop) / 2
    scale = (stop - start) / 2
    t = time[inside]
    x = (t - middle) / scale
    columns = [x ** power for power in range(order + 1)]
    for harmonic in range(1, harmonics + 1):
        phase = 2 * np.pi * harmonic * frequency * t
        columns += [np.cos(phase), np.sin(phase)]
    # Weight each point by its share of time, since the solver's steps are uneven.
    weight = np.sqrt(np.gradient(t))
    matrix = np.column_stack(columns) * weight[:, None]
    solution, *_ = np.linalg.lstsq(matrix, value[inside] * weight, rcond=None)
    cosine, sine = solution[order + 1], solution[order + 2]
    slope = solution[1] / scale if order >= 1 else 0.0
    return float(np.hypot(cosine, sine)), float(slope)


def spur_dbc(kvco, amplitude, f_ref, division=2):
    """First FM sideband of a tone of peak AMPLITUDE (V) through KVCO (Hz/V), in dBc.

    The sideband is taken at the output after DIVISION, which scales the
    modulation index down by the same factor.
    """
    values = np.array([kvco, amplitude, f_ref, division], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("spur inputs must be finite")
    if kvco <= 0:
        raise MeasureError(f"Kvco of {kvco:g} Hz/V: the VCO does not rise with its control")
    if amplitude <= 0 or f_ref <= 0 or division < 1:
        raise MeasureError("amplitude and reference must be positive and the division at least 1")
    beta = kvco * amplitude / f_ref
    return float(20 * np.log10(beta / 2) - 20 * np.log10(division))


def crossing(points, values, target):
    """Point at which VALUES, increasing with POINTS, reach TARGET.

    Linear between the two points that bracket TARGET, or along the line through
    the two nearest ends when none do. Values that do not increase raise.
    """
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 1 or points.shape != values.shape or points.size < 2:
        raise MeasureError("need two or more points with one value each")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values)) and np.isfinite(target)):
        raise MeasureError("points and values must be finite")
    order = np.argsort(points)
    points, values = points[order], values[order]
    if np.any(np.diff(points) <= 0):
        raise MeasureError("points repeat")
    if np.any(np.diff(values) <= 0):
        raise MeasureError("values do not increase with the points")
    index = int(np.clip(np.searchsorted(values, target) - 1, 0, points.size - 2))
    low, high = points[index], points[index + 1]
    fraction = (target - values[index]) / (values[index + 1] - values[index])
    return float(low + fraction * (high - low))


def gain(points, values):
    """Least-squares slope of VALUES against POINTS, which must be positive."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.ndim != 1 or points.shape != values.shape or points.size < 2 or np.ptp(points) == 0:
        raise MeasureError("need two or more distinct points with one value each")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(values))):
        raise MeasureError("points and values must be finite")
    slope = float(np.polyfit(points, values, 1)[0])
    if slope <= 0:
        raise MeasureError(f"slope {slope:g} is not positive")
    return slope


def held_mean(time, value, start, stop, settled, tolerance):
    """Mean of VALUE between START and STOP, which must lie within TOLERANCE of SETTLED.

    An open-loop ripple run only stands for the locked loop while the control
    stays where the loop would hold it.
    """
    time, value = waveform(time, value)
    if start < time[0] or stop > time[-1] or not start < stop:
        raise MeasureError(f"waveform {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    mean = float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    if abs(mean - settled) > tolerance:
        raise MeasureError(f"the control left its settled {settled:.3f} V for {mean:.3f} V")
    return mean
