from pathlib import Path

import numpy as np
import pytest

from sarild import loopfit
from sarild.measure import MeasureError

CASES = Path(__file__).parent / "cases"


# TUNING TABLE

def test_row_of_one_code_sorted_by_vctrl():
    vctrl, frequency = loopfit.tuning_row(CASES / "tuning_two_codes.csv", 4)
    assert vctrl.tolist() == [0.45, 0.6, 0.75, 0.9]
    assert frequency == pytest.approx([3.155e9, 3.17e9, 3.185e9, 3.2e9])


def test_row_keeps_codes_apart():
    _, frequency = loopfit.tuning_row(CASES / "tuning_two_codes.csv", 3)
    assert frequency[-1] == pytest.approx(3.16e9)


def test_row_of_absent_code_fails():
    with pytest.raises(MeasureError):
        loopfit.tuning_row(CASES / "tuning_two_codes.csv", 5)


def test_garbled_table_fails():
    with pytest.raises(MeasureError):
        loopfit.tuning_row(CASES / "tuning_garbled.csv", 4)


def test_missing_table_fails():
    with pytest.raises(MeasureError):
        loopfit.tuning_row(CASES / "no_such_tuning.csv", 4)


# OPERATING POINT

def test_slope_of_a_parabola_at_an_inner_point():
    vctrl = np.array([0.45, 0.6, 0.75, 0.9, 1.05, 1.2])
    frequency = 3.2e9 + 100e6 * (vctrl - 0.9) - 80e6 * (vctrl - 0.9) ** 2
    value, slope = loopfit.operating_point(vctrl, frequency, 0.95)
    assert value == pytest.approx(3.2e9 + 5e6 - 80e6 * 0.0025)
    assert slope == pytest.approx(100e6 - 160e6 * 0.05)


def test_falling_curve_gives_negative_slope():
    vctrl = np.array([0.6, 0.75, 0.9])
    value, slope = loopfit.operating_point(vctrl, 3.2e9 - 50e6 * vctrl, 0.7)
    assert slope == pytest.approx(-50e6)
    assert value == pytest.approx(3.2e9 - 35e6)


def test_operating_point_outside_table_fails():
    vctrl = np.array([0.6, 0.75, 0.9])
    with pytest.raises(MeasureError):
        loopfit.operating_point(vctrl, 3.2e9 + 1e8 * vctrl, 0.95)


def test_unsorted_or_short_table_fails():
    with pytest.raises(MeasureError):
        loopfit.operating_point([0.9, 0.75, 0.6], [3.2e9, 3.19e9, 3.18e9], 0.7)
    with pytest.raises(MeasureError):
        loopfit.operating_point([0.6, 0.9], [3.18e9, 3.2e9], 0.7)
    with pytest.raises(MeasureError):
        loopfit.operating_point([0.6, 0.75, 0.9], [3.18e9, np.nan, 3.2e9], 0.7)


# REFERENCE PLACEMENT

def test_reference_lies_gap_before_a_clock_edge():
    first, period, gap = 0.3e-9, 0.6e-9, 0.8e-9
    placed = loopfit.place_reference(first, period, gap, 51e-9)
    assert 51e-9 <= placed < 51e-9 + period
    cycles = (placed + gap - first) / period
    assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_reference_moves_early_with_a_larger_gap():
    early = loopfit.place_reference(0.3e-9, 0.6e-9, 0.9e-9, 51e-9)
    late = loopfit.place_reference(0.3e-9, 0.6e-9, 0.8e-9, 51e-9)
    assert late - early == pytest.approx(0.1e-9)


def test_placement_needs_a_positive_period():
    with pytest.raises(MeasureError):
        loopfit.place_reference(0.3e-9, 0.0, 0.8e-9, 51e-9)
    with pytest.raises(MeasureError):
        loopfit.place_reference(np.nan, 0.6e-9, 0.8e-9, 51e-9)
