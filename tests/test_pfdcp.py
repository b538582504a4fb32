import numpy as np
import pytest

from sarild.measure import MeasureError
from sarild.pfdcp import (bisect_zero, charge, count_pulses, dead_zone, largest_excursion,
                          pulse_widths, running_mean, slope, worst_mismatch)


def pump(offset, current=100e-6, leak=-25e-6, period=10e-9):
    return current * offset + leak * period


def pulse_train(widths, period=10e-9, points=2000):
    time = np.linspace(0.0, period * len(widths), points * len(widths) + 1)
    value = np.zeros_like(time)
    for index, width in enumerate(widths):
        start = index * period + 1e-9
        value[(time >= start) & (time < start + width)] = 1.8
    return time, value


# BISECTION

def test_bisection_finds_the_offset_that_cancels_the_leak():
    root = bisect_zero(pump, -1e-9, 4e-9, 12)
    assert root == pytest.approx(2.5e-9, abs=1e-12)


def test_bisection_catches_twice_the_current():
    root = bisect_zero(lambda offset: pump(offset, current=200e-6), -1e-9, 4e-9, 12)
    assert root == pytest.approx(1.25e-9, abs=1e-12)
    assert abs(root - 2.5e-9) > 0.5e-9


def test_bisection_follows_the_sign_of_the_leak():
    root = bisect_zero(lambda offset: pump(offset, leak=25e-6), -4e-9, 1e-9, 12)
    assert root == pytest.approx(-2.5e-9, abs=1e-12)


def test_bisection_works_on_a_falling_function():
    root = bisect_zero(lambda offset: -pump(offset), -1e-9, 4e-9, 12)
    assert root == pytest.approx(2.5e-9, abs=1e-12)


def test_bisection_on_a_curve_uses_a_fixed_number_of_calls():
    calls = []

    def curved(offset):
        calls.append(offset)
        return np.tanh((offset - 0.7e-9) / 0.3e-9)

    root = bisect_zero(curved, 0.0, 2e-9, 10)
    assert len(calls) == 12
    assert root == pytest.approx(0.7e-9, abs=2e-12)


def test_bisection_without_a_sign_change_fails():
    with pytest.raises(MeasureError):
        bisect_zero(pump, 3e-9, 4e-9, 8)


def test_bisection_with_a_failed_point_fails():
    with pytest.raises(MeasureError):
        bisect_zero(lambda offset: np.nan if offset > 0 else -1.0, -1e-9, 1e-9, 8)


# CHARGE AND PULSES

def test_charge_of_a_known_pulse():
    time, value = pulse_train([1e-9])
    current = value / 1.8 * 100e-6
    assert charge(time, current, 0.0, 10e-9) == pytest.approx(100e-15, rel=1e-3)


def test_charge_keeps_its_sign():
    time, value = pulse_train([1e-9])
    assert charge(time, -value / 1.8 * 100e-6, 0.0, 10e-9) == pytest.approx(-100e-15, rel=1e-3)


def test_charge_outside_the_waveform_fails():
    time, value = pulse_train([1e-9])
    with pytest.raises(MeasureError):
        charge(time, value, 5e-9, 11e-9)


def test_charge_of_a_garbled_waveform_fails():
    time, value = pulse_train([1e-9])
    value[10] = np.nan
    with pytest.raises(MeasureError):
        charge(time, value, 0.0, 10e-9)


def test_pulse_widths_and_count():
    time, value = pulse_train([200e-12, 400e-12, 250e-12])
    widths = pulse_widths(time, value, 0.9)
    assert widths == pytest.approx([200e-12, 400e-12, 250e-12], abs=6e-12)
    assert count_pulses(time, value, 0.9) == 3


def test_pulse_count_of_a_quiet_line_is_zero():
    time = np.linspace(0.0, 1e-6, 1001)
    assert count_pulses(time, np.full_like(time, 0.02), 0.9) == 0


def test_read_case_file():
    data = np.loadtxt("tests/cases/pfdcp_reset_pulses.txt")
    widths = pulse_widths(data[:, 0], data[:, 1], 0.9)
    assert widths == pytest.approx([250e-12, 250e-12], abs=2e-12)


# EXCURSION AND MEANS

def test_largest_excursion_keeps_the_sign_in_both_orders():
    time = np.linspace(0.0, 1.0, 11)
    value = np.array([0, 1, -3, 2, 0, 0, 0, 0, 0, 0, 0], dtype=float)
    assert largest_excursion(time, value, 0.0, 1.0, 0.0) == -3
    assert largest_excursion(time, -value, 0.0, 1.0, 0.0) == 3


def test_largest_excursion_picks_the_larger_whichever_comes_first():
    time = np.linspace(0.0, 1.0, 11)
    first = np.array([0, 2, 0, -3, 0, 0, 0, 0, 0, 0, 0], dtype=float)
    second = np.array([0, -3, 0, 2, 0, 0, 0, 0, 0, 0, 0], dtype=float)
    assert largest_excursion(time, first, 0.0, 1.0, 0.0) == -3
    assert largest_excursion(time, second, 0.0, 1.0, 0.0) == -3


def test_largest_excursion_outside_the_window_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasureError):
        largest_excursion(time, time, 2.0, 3.0, 0.0)


def test_running_mean_removes_the_ripple_but_not_the_step():
    time = np.linspace(0.0, 200e-9, 20001)
    ripple = 0.03 * np.sin(2 * np.pi * time / 10e-9)
    step = np.where(time > 100e-9, 0.05, 0.0)
    later, mean = running_mean(time, 0.9 + ripple + step, 10e-9)
    assert later[0] == pytest.approx(10e-9)
    assert np.interp(90e-9, later, mean) == pytest.approx(0.9, abs=1e-4)
    assert np.interp(150e-9, later, mean) == pytest.approx(0.95, abs=1e-4)


# MISMATCH, SLOPE AND DEAD ZONE

def test_worst_mismatch_in_both_orders():
    assert worst_mismatch([100, 100, 97], [100, 103, 100]) == pytest.approx(3.046, abs=1e-3)
    assert worst_mismatch([100, 103, 100], [100, 100, 97]) == pytest.approx(3.046, abs=1e-3)


def test_worst_mismatch_rejects_a_swapped_sign():
    with pytest.raises(MeasureError):
        worst_mismatch([100, 100], [-100, -100])


def test_worst_mismatch_rejects_unequal_lists():
    with pytest.raises(MeasureError):
        worst_mismatch([100, 100], [100])


def test_slope_is_the_pump_current():
    offsets = np.array([-50, -20, 20, 50]) * 1e-12
    assert slope(offsets, pump(offsets)) == pytest.approx(100e-6, rel=1e-9)
    assert slope(offsets, pump(offsets, current=200e-6)) == pytest.approx(200e-6, rel=1e-9)


def test_dead_zone_of_a_linear_detector_is_zero():
    offsets = np.array([0, 2, -2, 5, -5, 10, -10, 20, -20]) * 1e-12
    assert dead_zone(offsets, pump(offsets), 100e-6) == 0


def test_dead_zone_of_a_flat_middle():
    offsets = np.array([0, 2, -2, 5, -5, 10, -10, 20, -20]) * 1e-12
    flat = np.where(np.abs(offsets) <= 5e-12, 0.0, 100e-6 * offsets)
    assert dead_zone(offsets, flat, 100e-6) == pytest.approx(5e-12)
    one_sided = np.where((offsets > 0) & (offsets <= 10e-12), 0.0, 100e-6 * offsets)
    assert dead_zone(offsets, one_sided, 100e-6) == pytest.approx(10e-12)
    assert dead_zone(offsets[::-1], one_sided[::-1], 100e-6) == pytest.approx(10e-12)


def test_dead_zone_sees_a_swapped_sign():
    offsets = np.array([0, 10, -10, 20, -20]) * 1e-12
    assert dead_zone(offsets, -pump(offsets), 100e-6) == pytest.approx(20e-12)


def test_dead_zone_needs_zero_offset():
    with pytest.raises(MeasureError):
        dead_zone([1e-12, 2e-12], [1.0, 2.0], 100e-6)
