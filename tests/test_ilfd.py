import numpy as np
import pytest

from sarild.ilfd import (find_window, free_frequency, lock_state, search_edge, smallest_step,
                         worst_edges)
from sarild.measure import MeasureError
from sarild.spice import SimulationError, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"
F_IN = 3.2e9


def waves(f_out, f_in=F_IN, stop=40e-9, phase=0.7, chirp=0.0):
    time = np.arange(0, stop, 1 / (50 * f_in))
    reference = 0.35 * np.sin(2 * np.pi * f_in * time)
    output = np.sin(2 * np.pi * (f_out * time + 0.5 * chirp * time**2) + phase)
    return time, output, reference


# LOCK STATE
def test_locked_divider():
    state = lock_state(*waves(F_IN / 2))
    assert state.locked
    assert state.period_ratio == pytest.approx(2.0, abs=1e-5)
    assert state.drift_deg < 0.05


def test_slow_slip_is_unlocked():
    # 2 MHz off at 1.6 GHz slips 22 degrees over 50 cycles
    state = lock_state(*waves(F_IN / 2 + 2e6))
    assert not state.locked
    assert state.drift_deg == pytest.approx(22.5, rel=0.05)


def test_slip_just_over_limit():
    # 0.15 MHz slips 1.7 degrees over 50 cycles, with a period error of only 1e-4
    assert not lock_state(*waves(F_IN / 2 + 0.15e6)).locked
    assert lock_state(*waves(F_IN / 2 + 0.05e6)).locked


def test_factor_of_two():
    time, output, reference = waves(F_IN)
    state = lock_state(time, output, reference)
    assert not state.locked
    assert state.period_ratio == pytest.approx(1.0, abs=1e-4)
    time, output, reference = waves(F_IN / 4)
    state = lock_state(time, output, reference, cycles=30)
    assert not state.locked
    assert state.period_ratio == pytest.approx(4.0, abs=1e-3)


def test_divide_by_four_when_asked():
    time, output, reference = waves(F_IN / 4)
    assert lock_state(time, output, reference, ratio=4, cycles=30).locked


def test_swapped_waves_fail():
    time, output, reference = waves(F_IN / 2)
    state = lock_state(time, reference, output)
    assert not state.locked


def test_dead_output_is_unlocked():
    time, _, reference = waves(F_IN / 2)
    state = lock_state(time, np.full_like(time, 0.2), reference)
    assert not state.locked


def test_missing_or_garbled_input_fails():
    time, output, reference = waves(F_IN / 2)
    with pytest.raises(MeasureError):
        lock_state(time, output, np.zeros_like(time))
    with pytest.raises(MeasureError):
        lock_state(time, output[:-5], reference)
    bad = output.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        lock_state(time, bad, reference)
    with pytest.raises(MeasureError):
        lock_state([], [], [])


def test_garbled_file_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "ilfd_garbled.txt", 2)
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "ilfd_absent.txt", 2)


# EDGE SEARCH
def recorder(low, high):
    calls = []

    def locks(f):
        calls.append(f)
        return low <= f <= high
    return locks, calls


def test_search_edge_near_the_limit():
    locks, calls = recorder(3.0987e9, 3.3032e9)
    edge, outside, at_span = search_edge(locks, 3.192e9, 3.0e9, 3.10e9, 5e6, 25e6)
    assert not at_span and calls[0] == 3.0e9
    assert outside < 3.0987e9 <= edge and edge - outside <= 5e6
    locks, calls = recorder(3.0987e9, 3.3032e9)
    edge, outside, at_span = search_edge(locks, 3.192e9, 3.4e9, 3.30e9, 5e6, 25e6)
    assert not at_span and calls[0] == 3.4e9
    assert edge <= 3.3032e9 < outside and outside - edge <= 5e6


def test_search_edge_stops_early_far_past_the_limit():
    locks, calls = recorder(3.012e9, 3.371e9)
    edge, outside, at_span = search_edge(locks, 3.192e9, 3.0e9, 3.10e9, 5e6, 25e6)
    assert edge == pytest.approx(3.048e9) and outside == 3.0e9 and not at_span
    assert len(calls) == 3
    locks, calls = recorder(3.012e9, 3.371e9)
    edge, outside, at_span = search_edge(locks, 3.192e9, 3.4e9, 3.30e9, 5e6, 25e6)
    assert edge == pytest.approx(3.348e9) and outside == 3.4e9 and len(calls) == 3


def test_search_edge_past_the_span():
    locks, calls = recorder(2.9e9, 3.5e9)
    assert search_edge(locks, 3.192e9, 3.0e9, 3.10e9, 5e6, 25e6) == (3.0e9, None, True)
    assert search_edge(locks, 3.192e9, 3.4e9, 3.30e9, 5e6, 25e6) == (3.4e9, None, True)
    assert len(calls) == 2


def test_search_edge_failing_row():
    # an edge inside the row is resolved to 5 MHz, never stopped early
    locks, _ = recorder(3.151e9, 3.262e9)
    edge, outside, _ = search_edge(locks, 3.192e9, 3.0e9, 3.10e9, 5e6, 25e6)
    assert outside < 3.151e9 <= edge and edge - outside <= 5e6
    edge, outside, _ = search_edge(locks, 3.192e9, 3.4e9, 3.30e9, 5e6, 25e6)
    assert edge <= 3.262e9 < outside and outside - edge <= 5e6


def test_search_edge_bad_arguments():
    with pytest.raises(ValueError):
        search_edge(lambda f: True, 3.1e9, 3.1e9, 3.1e9, 5e6, 25e6)
    with pytest.raises(ValueError):
        search_edge(lambda f: True, 3.2e9, 3.0e9, 3.1e9, 0, 25e6)


# WINDOW
def test_window_from_predicted_code():
    first, last, middle, tried = find_window(lambda code: 5 <= code <= 9, 7)
    assert (first, last, middle) == (5, 9, 7)
    assert sorted(tried) == [4, 5, 6, 7, 8, 9, 10]


def test_window_when_prediction_misses():
    first, last, middle, _ = find_window(lambda code: 11 <= code <= 12, 8)
    assert (first, last, middle) == (11, 12, 11)
    first, last, middle, _ = find_window(lambda code: 0 <= code <= 3, 9)
    assert (first, last, middle) == (0, 3, 1)


def test_window_with_both_walks_at_once():
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        first, last, middle, tried = find_window(lambda code: 2 <= code <= 13, 6, pool=pool)
    assert (first, last, middle) == (2, 13, 7)
    assert sorted(tried) == list(range(1, 15))


def test_window_none():
    first, last, middle, tried = find_window(lambda code: False, 3)
    assert middle is None and len(tried) == 16
    with pytest.raises(ValueError):
        find_window(lambda code: True, 16)


# FREE-RUNNING FREQUENCY
def test_free_frequency_of_a_live_output():
    time = np.arange(0, 40e-9, 10e-12)
    output = 1.2 * np.sin(2 * np.pi * 1.55e9 * time)
    assert free_frequency(time, output, 20e-9, 0.2) == pytest.approx(1.55e9, rel=1e-3)


def test_dead_output_has_no_frequency():
    # a ring that decays below a millivolt still crosses zero at the tank frequency
    time = np.arange(0, 40e-9, 10e-12)
    ring = 0.5 * np.exp(-time / 2e-9) * np.sin(2 * np.pi * 1.7e9 * time)
    with pytest.raises(MeasureError):
        free_frequency(time, ring, 20e-9, 0.2)
    assert free_frequency(time, ring, 0.0, 0.2) == pytest.approx(1.7e9, rel=0.02)


def test_free_frequency_bad_input():
    time = np.arange(0, 40e-9, 10e-12)
    output = np.sin(2 * np.pi * 1.55e9 * time)
    with pytest.raises(MeasureError):
        free_frequency(time, output[:-1], 20e-9, 0.2)
    with pytest.raises(MeasureError):
        free_frequency(time, output, 50e-9, 0.2)
    output[3000] = np.nan
    with pytest.raises(MeasureError):
        free_frequency(time, output, 20e-9, 0.2)


# DAC STEPS
def test_smallest_step_either_order():
    assert smallest_step([1.40e9, 1.43e9, 1.45e9, 1.50e9]) == (pytest.approx(20e6), 1)
    assert smallest_step([1.50e9, 1.45e9, 1.43e9, 1.40e9]) == (pytest.approx(20e6), 1)
    with pytest.raises(MeasureError):
        smallest_step([1.4e9])
    with pytest.raises(MeasureError):
        smallest_step([1.4e9, np.nan])


# WORST EDGES
def test_worst_edges_either_order():
    lows, highs = [3.05e9, 3.09e9, 3.02e9], [3.34e9, 3.31e9, 3.36e9]
    assert worst_edges(lows, highs) == (3.09e9, 3.31e9)
    assert worst_edges(lows[::-1], highs[::-1]) == (3.09e9, 3.31e9)


def test_worst_edges_bad_input():
    with pytest.raises(MeasureError):
        worst_edges([], [])
    with pytest.raises(MeasureError):
        worst_edges([3.1e9], [3.3e9, 3.4e9])
    with pytest.raises(MeasureError):
        worst_edges([3.3e9], [3.1e9])
    with pytest.raises(MeasureError):
        worst_edges([np.nan], [3.3e9])


def test_longest_live_run_skips_dead_codes():
    from sarild.ilfd import longest_live_run
    nan = float("nan")
    assert longest_live_run([nan, 1.5, 1.52, 1.54, nan, 1.6]) == slice(1, 4)
    assert longest_live_run([1.5, 1.52, nan, 1.6, 1.62, 1.64]) == slice(3, 6)
    assert longest_live_run([nan, nan]) == slice(0, 0)
    with pytest.raises(MeasureError):
        longest_live_run([])
