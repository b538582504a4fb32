import numpy as np

from sarild.model import oscillator_phase_psd

K_BOLTZMANN = 1.380649e-23


# COILS
def coil_parallel_resistance(henry, f_coil, q, f):
    """Parallel loss resistance at F of a coil whose series resistance gives Q at F_COIL."""
    series = 2 * np.pi * f_coil * henry / q
    return (2 * np.pi * f * henry) ** 2 / series


def side_capacitance(henry, f_free):
    """Capacitance on each side of a tank whose coil of HENRY runs to ground, from its free-running frequency."""
    if not (henry > 0 and f_free > 0):
        raise ValueError("the tank needs a positive inductance and frequency")
    return 1 / ((2 * np.pi * f_free) ** 2 * henry)


# ILFD UNDER INJECTION
def tank_sensitivity(slope, amplitude, f_out, capacitance):
    """Phase step per coulomb of a floating charge across a differential LC tank (rad/C).

    SLOPE is d(ta - tb)/dt at each bias point, AMPLITUDE the peak of ta - tb and CAPACITANCE
    that of each side to ground. A charge q into ta and out of tb moves ta - tb by 2q/C, and
    for a near-sinusoidal swing the phase moves by that step times the waveform's slope in
    phase over the amplitude squared.
    """
    slope = np.asarray(slope, dtype=float)
    if not (amplitude > 0 and f_out > 0 and capacitance > 0) or not np.all(np.isfinite(slope)):
        raise ValueError("the tank sensitivity needs a finite slope and positive amplitude, frequency and capacitance")
    return 2 / capacitance * (slope / (2 * np.pi * f_out)) / amplitude ** 2


def injection_highpass(f, corner):
    """|H|^2 of the high pass through which an injection-locked oscillator passes its own phase noise."""
    if not corner > 0:
        raise ValueError(f"the injection corner must be positive, not {corner!r}")
    f = np.asarray(f, dtype=float)
    return f ** 2 / (f ** 2 + corner ** 2)


def injection_corner(below, above):
    """Corner (Hz) at the output of a divide-by-2 ILFD that locks BELOW and ABOVE twice its free run (Hz).

    The lock range at the output is half that at the input, and the corner is half the
    output's lock range.
    """
    if not (below > 0 and above > 0):
        raise ValueError("the lock margins must be positive")
    return (below + above) / 4


def ilfd_time_psd(f, sensitivity, white, excess, f_out, corner):
    """Output time-error PSD (s^2/Hz) of the ILFD's own noise while it is locked."""
    phase = oscillator_phase_psd(f, sensitivity, white, excess)
    return phase / (2 * np.pi * f_out) ** 2 * injection_highpass(f, corner)


# DCC DELAY LINE
def chain_jitter(noise, rise, fall):
    """rms edge jitter (s) of a chain of inverting stages, input to output.

    NOISE holds each stage's rms output noise at its trip point (V), RISE and FALL the slew
    of its output (V/s) on each edge. An output edge takes alternate edges back along the
    chain, and every stage adds its noise over its own slew. The two output edges are
    averaged in power.
    """
    noise, rise, fall = (np.asarray(value, dtype=float) for value in (noise, rise, fall))
    if not (noise.shape == rise.shape == fall.shape and noise.size > 0):
        raise ValueError("each stage needs its noise and both slews")
    if not (np.all(np.isfinite(noise)) and np.all(noise >= 0) and np.all(rise > 0) and np.all(fall > 0)):
        raise ValueError("stage noise must be finite and the slews positive")
    same = (noise.size - 1 - np.arange(noise.size)) % 2 == 0
    output_rise = np.sum((noise / np.where(same, rise, fall)) ** 2)
    output_fall = np.sum((noise / np.where(same, fall, rise)) ** 2)
    return float(np.sqrt((output_rise + output_fall) / 2))
