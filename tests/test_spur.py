import re

import numpy as np
import pytest

from benches.spur import EDGE, FIRST_EDGE, PERIOD, offset_clock, preset_codes
from sarild.measure import MeasureError
from sarild.spur import crossing, gain, held_mean, spur_dbc, tone_amplitude

REF = 100e6


def control(amplitude=5e-3, cycles=6, drift=-0.3e6, seed=3):
    """A control voltage with a reference tone, its harmonics, a drift and VCO feedthrough.

    The time steps are uneven, as the solver's are.
    """
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 10e-12, int(cycles * PERIOD / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < cycles * PERIOD - 1e-12], cycles * PERIOD)
    value = (1.04 + drift * time
             + amplitude * np.cos(2 * np.pi * REF * time + 0.7)
             + 0.4 * amplitude * np.cos(4 * np.pi * REF * time + 0.2)
             + 0.015 * np.sin(2 * np.pi * 3.19e9 * time))
    return time, value


# TONE

def test_known_tone_amplitude():
    time, value = control()
    amplitude, slope = tone_amplitude(time, value, REF, 2 * PERIOD, 6 * PERIOD)
    assert amplitude == pytest.approx(5e-3, rel=0.02)
    assert slope == pytest.approx(-0.3e6, rel=0.05)


def test_twice_the_tone_reads_twice():
    time, value = control(amplitude=10e-3)
    assert tone_amplitude(time, value, REF, 2 * PERIOD, 6 * PERIOD)[0] == pytest.approx(10e-3, rel=0.02)


def test_harmonic_is_not_the_tone():
    time, value = control(amplitude=0.0)
    value = value + 5e-3 * np.sin(4 * np.pi * REF * time)
    assert tone_amplitude(time, value, REF, 2 * PERIOD, 6 * PERIOD)[0] < 1e-4


def test_truncated_waveform_fails():
    time, value = control(cycles=5)
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, REF, 2 * PERIOD, 6 * PERIOD)


def test_garbled_waveform_fails():
    time, value = control()
    value[1000] = np.nan
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, REF, 2 * PERIOD, 6 * PERIOD)


def test_window_shorter_than_two_cycles_fails():
    time, value = control()
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, REF, 2 * PERIOD, 3.5 * PERIOD)


# SPUR

def test_known_ripple_gives_known_spur():
    # 5 mV at 100 MHz through 100 MHz/V: beta 0.005, -52.04 dBc at the VCO
    assert spur_dbc(100e6, 5e-3, REF, division=1) == pytest.approx(-52.04, abs=0.01)
    assert spur_dbc(100e6, 5e-3, REF) == pytest.approx(-58.06, abs=0.01)


def test_spur_scales_with_ripple_and_gain():
    base = spur_dbc(100e6, 5e-3, REF)
    assert spur_dbc(100e6, 10e-3, REF) - base == pytest.approx(6.02, abs=0.01)
    assert spur_dbc(200e6, 5e-3, REF) - base == pytest.approx(6.02, abs=0.01)


def test_measured_tone_to_spur():
    time, value = control()
    amplitude, _ = tone_amplitude(time, value, REF, 2 * PERIOD, 6 * PERIOD)
    assert spur_dbc(100e6, amplitude, REF) == pytest.approx(-58.06, abs=0.1)


@pytest.mark.parametrize("kvco, amplitude", [(-100e6, 5e-3), (100e6, 0.0), (np.nan, 5e-3), (100e6, np.inf)])
def test_bad_spur_inputs_fail(kvco, amplitude):
    with pytest.raises(MeasureError):
        spur_dbc(kvco, amplitude, REF)


# SETTLED CONTROL AND LOCK OFFSET

def test_crossing_between_points_in_both_orders():
    points, values = [0.8, 1.0], [3.1646e9, 3.1876e9]
    root = crossing(points, values, 3.192e9)
    assert root == pytest.approx(1.0 + 0.0044e9 / 0.023e9 * 0.2, abs=1e-6)
    assert crossing(points[::-1], values[::-1], 3.192e9) == pytest.approx(root, abs=1e-12)


def test_crossing_of_the_pump_charge():
    offsets = np.arange(0.5, 7.6, 1.0) * 1e-9
    charge = 104e-6 * offsets - 217e-15
    assert crossing(offsets, charge, 0.0) == pytest.approx(217e-15 / 104e-6, rel=1e-6)
    assert crossing(offsets[::-1], charge[::-1], 0.0) == pytest.approx(217e-15 / 104e-6, rel=1e-6)


def test_crossing_of_a_pump_with_the_wrong_sign_fails():
    offsets = np.arange(0.5, 7.6, 1.0) * 1e-9
    with pytest.raises(MeasureError):
        crossing(offsets, 217e-15 - 104e-6 * offsets, 0.0)


@pytest.mark.parametrize("points, values", [([1.0], [2.0]), ([1.0, 1.0], [1.0, 2.0]),
                                            ([1.0, 2.0], [1.0, np.nan]), ([1.0, 2.0], [1.0])])
def test_garbled_crossing_fails(points, values):
    with pytest.raises(MeasureError):
        crossing(points, values, 1.5)


def test_gain_in_both_orders_and_its_sign():
    assert gain([0.99, 1.09], [3.1862e9, 3.1977e9]) == pytest.approx(115e6, rel=1e-3)
    assert gain([1.09, 0.99], [3.1977e9, 3.1862e9]) == pytest.approx(115e6, rel=1e-3)
    with pytest.raises(MeasureError):
        gain([0.99, 1.09], [3.1977e9, 3.1862e9])


# BENCH

def test_divider_edges_follow_the_offsets():
    text = offset_clock([0.5e-9, 1.5e-9, 2.5e-9])
    points = re.search(r"pwl\((.*)\)", text).group(1).split()
    times = [float(value) for value in points[0::2]]
    levels = points[1::2]
    rises = [times[index - 1] for index in range(1, len(levels))
             if levels[index - 1] == "0" and levels[index] == "{vdd}"]
    expected = [FIRST_EDGE + cycle * PERIOD + offset for cycle, offset in enumerate([0.5e-9, 1.5e-9, 2.5e-9])]
    assert rises == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(times) > 0)
    assert times[2] - times[1] == pytest.approx(EDGE, abs=1e-15)


def test_a_corner_without_presets_fails():
    with pytest.raises(MeasureError):
        preset_codes("nocorner")


def test_a_control_that_leaves_its_settled_point_fails():
    time, value = control()
    assert held_mean(time, value, 2 * PERIOD, 6 * PERIOD, 1.04, 0.1) == pytest.approx(1.04 - 0.3e6 * 4 * PERIOD, abs=1e-3)
    with pytest.raises(MeasureError):
        held_mean(time, value - 0.5, 2 * PERIOD, 6 * PERIOD, 1.04, 0.1)
    with pytest.raises(MeasureError):
        held_mean(time, value + 0.5, 2 * PERIOD, 6 * PERIOD, 1.04, 0.1)
