"""Behavioural loop parameters measured in the loop bench's own run."""

import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from sarild.ilfd import lock_state
from sarild.measure import MeasureError, crossings, waveform


def operating_point(vctrl, frequency, at):
    """Frequency and local slope at vctrl AT, from a parabola through the three nearest points."""
    vctrl, frequency = waveform(vctrl, frequency)
    if not vctrl[0] <= at <= vctrl[-1]:
        raise MeasureError(f"{at:g} V lies outside the table ({vctrl[0]:g} to {vctrl[-1]:g} V)")
    nearest = np.sort(np.argsort(np.abs(vctrl - at), kind="stable")[:3])
    coefficients = np.polyfit(vctrl[nearest] - at, frequency[nearest], 2)
    return float(coefficients[2]), float(coefficients[1])


def control_for(vctrl, frequency, target, low, high):
    """vctrl within LOW..HIGH at which the parabola through three tuning points gives TARGET.

    Returns (vctrl, slope there in Hz/V). The root nearest the middle of the
    points is taken. A target that the curve does not reach within LOW..HIGH
    raises, because the preset band then cannot hold the loop.
    """
    vctrl, frequency = waveform(vctrl, frequency)
    if vctrl.size != 3:
        raise MeasureError(f"need three tuning points, got {vctrl.size}")
    if not (np.isfinite(target) and low < high):
        raise MeasureError("target must be finite and the range must not be empty")
    middle = vctrl[1]
    curve = np.polyfit(vctrl - middle, frequency, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, target]))
    roots = roots[np.isreal(roots)].real + middle
    inside = roots[(roots >= low) & (roots <= high)]
    if inside.size == 0:
        span = frequency.min() / 1e9, frequency.max() / 1e9
        raise MeasureError(f"the band runs {span[0]:.4f} to {span[1]:.4f} GHz over the tuning points "
                           f"and does not reach {target / 1e9:.4f} GHz within {low:g} to {high:g} V")
    found = float(inside[np.argmin(np.abs(inside - middle))])
    slope = float(np.polyval(np.polyder(curve), found - middle))
    if slope == 0:
        raise MeasureError("the tuning curve is flat at the preset")
    return found, slope


def printed_values(log, names):
    """Values that an ngspice print command wrote as NAME = VALUE lines in LOG."""
    values = {}
    for line in log.splitlines():
        found = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if found and found.group(1).lower() in names:
            try:
                values[found.group(1).lower()] = float(found.group(2))
            except ValueError as error:
                raise MeasureError(f"garbled value in {line.strip()!r}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError("a printed value is not finite")
    return values


def pump_currents(idle, up, down):
    """Up, down and offset sink currents from the current the pump pushes into a held node.

    IDLE is taken with both switches off, UP with only the up switch on and
    DOWN with only the down switch on. Each must come out positive, so a
    swapped switch or sign raises.
    """
    offset = -idle
    source = up - idle
    sink = idle - down
    for name, value in (("up", source), ("down", sink)):
        if not value > 0:
            raise MeasureError(f"pump {name} current is {value:.3g} A, not positive")
    if not np.isfinite(offset):
        raise MeasureError("offset current is not finite")
    return {"up": float(source), "down": float(sink), "offset": float(offset)}


def pump_line(offsets, charges, period, minimum=0.1e-6):
    """Charge per cycle against the divider's lateness, as a straight line.

    Returns the lateness at which the charge is zero (the lock offset), the
    slope (the pump's gain, an up current when the divider is late) and the
    largest departure from the line as a share of the charge over the span.
    The charge must grow with the lateness by MINIMUM amperes or more, so a
    dead or swapped pump raises.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2 or np.ptp(offsets) == 0:
        raise MeasureError("need two or more distinct offsets, one charge each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges)) and period > 0):
        raise MeasureError("offsets and charges must be finite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope >= minimum:
        raise MeasureError(f"the pump's charge does not grow with the phase error (slope {slope:.3g} A)")
    residual = np.abs(charges - (intercept + slope * offsets)).max() / (slope * np.ptp(offsets))
    return {"gain": float(slope), "lock_offset": float(-intercept / slope), "linearity": float(residual)}


def effective_offset(lock_offset, gain, down, reset, period):
    """Offset current that puts a pump of GAIN up and DOWN down with RESET overlap at LOCK_OFFSET.

    Over one PERIOD the up charge gain * (lock + reset) balances the down
    charge down * reset and the offset's own charge.
    """
    return (gain * (lock_offset + reset) - down * reset) / period


def held_frequency(time, vco, window):
    """Mean VCO frequency over the last WINDOW seconds of a differential waveform."""
    time, vco = waveform(time, vco)
    edges = crossings(time, vco, 0.0)
    edges = edges[edges >= time[-1] - window]
    if edges.size < 10:
        raise MeasureError(f"only {edges.size} VCO edges in the last {window:g} s")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def ilfd_probe(time, vco, output, vdd, cycles=50, rail=0.1):
    """Lock of the ILFD as the CML2CMOS output shows it, over its last CYCLES cycles.

    Locked means exactly half the VCO frequency with a steady phase (the
    ILFD bench's own judgement), and an output that reaches within RAIL times
    vdd of both rails.
    """
    time, output = waveform(time, output)
    state = lock_state(time, output - vdd / 2, vco, ratio=2, cycles=cycles)
    edges = crossings(time, output, vdd / 2)
    start = edges[-(cycles + 1)] if edges.size > cycles else time[0]
    window = output[time >= start]
    low, high = float(window.min()), float(window.max())
    full = low <= rail * vdd and high >= (1 - rail) * vdd
    return {"locked": bool(state.locked and full), "period_ratio": state.period_ratio,
            "drift_deg": state.drift_deg, "low_v": low, "high_v": high}


def place_reference(first_edge, period, gap, earliest):
    """Time of a reference edge, EARLIEST or up to one PERIOD later, that lies GAP
    before an edge of a clock whose edges are at FIRST_EDGE + k * PERIOD.
    """
    if not (np.isfinite(first_edge) and np.isfinite(gap) and np.isfinite(earliest)):
        raise MeasureError("edge times must be finite")
    if not period > 0:
        raise MeasureError("the period must be positive")
    return earliest + (first_edge - gap - earliest) % period


# LOADED FILTER
FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")


def filter_response(values, frequency):
    """Pump-node impedance and vctrl over the pump node of the filter VALUES at FREQUENCY."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2, r3, c3 = (values[key] for key in FILTER_KEYS)
    branch1 = 1 / (r1 + 1 / (s * c1))
    branch3 = 1 / (r3 + 1 / (s * c3))
    return 1 / (s * c2 + branch1 + branch3), 1 / (1 + s * r3 * c3)


def read_ac(path, count):
    """Frequency and COUNT complex vectors of an ngspice wrdata file of one AC sweep.

    wrdata writes the frequency, real and imaginary part of each vector. A
    missing, short or garbled file, or one whose frequency columns disagree,
    raises.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: garbled ({error})") from error
    if data.shape[0] < 20 or data.shape[1] != 3 * count or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected 20 or more rows of {3 * count} finite columns, got {data.shape}")
    frequency = data[:, 0]
    if np.any(data[:, 0::3] != frequency[:, None]) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequency columns are not one increasing sweep")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def filter_values(frequency, pump, vctrl, start, limit=0.1):
    """R1, C1, C2, R3 and C3 of the network whose pump node and vctrl gave PUMP and VCTRL.

    PUMP and VCTRL are the node voltages for a unit current into the pump node.
    Both the impedance and the transfer are fitted on log scales from START.
    A response that the network cannot follow within LIMIT (about 10%) at
    every point raises. Returns the values and the worst residual.
    """
    frequency = np.asarray(frequency, dtype=float)
    pump = np.asarray(pump, dtype=complex)
    vctrl = np.asarray(vctrl, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 20 or pump.shape != frequency.shape \
            or vctrl.shape != frequency.shape:
        raise MeasureError("need 20 or more frequencies, one pump and one vctrl value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(pump)) and np.all(np.isfinite(vctrl))
            and np.all(np.abs(pump) > 0) and np.all(np.abs(vctrl) > 0)):
        raise MeasureError("the filter response holds a zero or a non-finite point")
    measured = np.concatenate([np.log(pump), np.log(vctrl / pump)])

    def residual(logs):
        impedance, transfer = filter_response(dict(zip(FILTER_KEYS, np.exp(logs))), frequency)
        error = np.concatenate([np.log(impedance), np.log(transfer)]) - measured
        return np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])

    fit = least_squares(residual, np.log([start[key] for key in FILTER_KEYS]), max_nfev=2000)
    worst = float(np.abs(residual(fit.x)).max())
    if not fit.success or worst > limit:
        raise MeasureError(f"the filter does not fit R1, C1, C2, R3 and C3 (worst residual {worst:.3f})")
    return dict(zip(FILTER_KEYS, (float(value) for value in np.exp(fit.x)))), worst
