import numpy as np
import pytest

from sarild.measure import MeasureError
from sarild.mmd import edge_delay, increasing, ratio_at_edges, ratio_errors

PERIOD = 625e-12
TOLERANCE = 10e-12


def edges_for(ratios, start=3e-9):
    return start + PERIOD * np.concatenate(([0], np.cumsum(ratios)))


def test_right_periods_give_no_error():
    ratios = [12, 15, 16, 17, 20, 13]
    count, lengths = ratio_errors(edges_for(ratios), ratios, PERIOD, TOLERANCE)
    assert count == 0
    assert lengths == pytest.approx(ratios)


def test_one_wrong_period_counts_once():
    ratios = [16, 16, 16, 16]
    edges = edges_for([16, 17, 16, 16])
    count, _ = ratio_errors(edges, ratios, PERIOD, TOLERANCE)
    assert count == 1


def test_half_and_double_rates_fail_every_period():
    ratios = [16] * 5
    assert ratio_errors(edges_for([8] * 5), ratios, PERIOD, TOLERANCE)[0] == 5
    assert ratio_errors(edges_for([32] * 5), ratios, PERIOD, TOLERANCE)[0] == 5


def test_tolerance_is_honoured_both_ways():
    edges = edges_for([16, 16])
    edges[1] += 9e-12
    assert ratio_errors(edges, [16, 16], PERIOD, TOLERANCE)[0] == 0
    edges[1] += 2e-12
    assert ratio_errors(edges, [16, 16], PERIOD, TOLERANCE)[0] == 2


def test_period_and_ratio_counts_must_agree():
    with pytest.raises(MeasureError):
        ratio_errors(edges_for([16, 16, 16]), [16, 16], PERIOD, TOLERANCE)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 4e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        ratio_errors(edges, [16] * (len(edges) - 1), PERIOD, TOLERANCE)


def test_ratio_in_force_at_each_edge():
    edges = np.array([0.0, 10e-9, 20e-9, 30e-9])
    ratios = ratio_at_edges(edges, [5e-9, 25e-9], [16, 12, 20], 0.5e-9)
    assert list(ratios) == [16, 12, 12, 20]


def test_change_near_an_edge_is_ambiguous():
    with pytest.raises(MeasureError):
        ratio_at_edges([0.0, 10e-9], [10.2e-9], [16, 12], 0.5e-9)


def test_delay_back_to_the_last_input_edge():
    inputs = 1e-9 + PERIOD * np.arange(100)
    outputs = inputs[[16, 32, 48]] + 180e-12
    assert edge_delay(inputs, outputs, PERIOD) == pytest.approx(180e-12)


def test_delay_counts_from_the_last_edge_before_the_output():
    inputs = 1e-9 + PERIOD * np.arange(100)
    outputs = inputs[[16, 32, 48]] + 180e-12
    falls = inputs + PERIOD / 2
    assert edge_delay(falls, outputs, PERIOD) == pytest.approx(180e-12 - PERIOD / 2 + PERIOD)
    assert edge_delay(falls, outputs, PERIOD) != pytest.approx(180e-12)


def test_unrelated_edges_fail():
    inputs = 1e-9 + PERIOD * np.arange(100)
    outputs = inputs[[16, 32, 48]] + np.array([50e-12, 300e-12, 500e-12])
    with pytest.raises(MeasureError):
        edge_delay(inputs, outputs, PERIOD)


def test_output_before_any_input_fails():
    with pytest.raises(MeasureError):
        edge_delay(1e-9 + PERIOD * np.arange(10), [0.5e-9], PERIOD)


def test_repeated_times_are_dropped():
    time, values = increasing([0.0, 1.0, 1.0, 2.0], np.array([[0.0, 1.0, 5.0, 2.0]]))
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(values[0]) == [0.0, 1.0, 2.0]


def test_backward_time_fails():
    with pytest.raises(MeasureError):
        increasing([0.0, 2.0, 1.0], np.array([[0.0, 1.0, 2.0]]))
