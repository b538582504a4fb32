import numpy as np
import pytest

from sarild.measure import MeasureError, crossings, duty_cycle, frequency


def square(frequency_hz, duty, cycles=20, points=400):
    time = np.linspace(0.0, cycles / frequency_hz, cycles * points + 1)
    phase = (time * frequency_hz) % 1.0
    return time, np.where(phase < duty, 1.0, 0.0) + 1e-9 * time


def test_frequency_of_a_sine():
    time = np.linspace(0.0, 10e-9, 5001)
    value = 0.9 + 0.4 * np.sin(2 * np.pi * 3.2e9 * time)
    assert frequency(time, value, 0.9) == pytest.approx(3.2e9, rel=1e-4)


def test_frequency_is_not_fooled_by_twice_the_rate():
    time = np.linspace(0.0, 10e-9, 5001)
    value = np.sin(2 * np.pi * 1.6e9 * time)
    measured = frequency(time, value, 0.0)
    assert measured == pytest.approx(1.6e9, rel=1e-4)
    assert abs(measured - 3.2e9) > 1e9


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.25) == pytest.approx([0.25, 2.25])
    assert crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_duty_cycle_known_and_swapped_edges():
    time, value = square(1.6e9, 0.4)
    assert duty_cycle(time, value, 0.5) == pytest.approx(0.4, abs=2e-3)
    assert duty_cycle(time, 1.0 - value, 0.5) == pytest.approx(0.6, abs=2e-3)


@pytest.mark.parametrize("time, value", [
    (np.array([0.0, 1.0]), np.array([0.0, 1.0])),
    (np.linspace(0, 1, 10), np.linspace(0, 1, 9)),
    (np.linspace(0, 1, 10), np.r_[np.zeros(5), np.nan, np.ones(4)]),
    (np.linspace(1, 0, 10), np.linspace(0, 1, 10)),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(MeasureError):
        crossings(time, value, 0.5)


def test_truncated_waveform_fails():
    time, value = square(1.6e9, 0.5, cycles=2)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.5)
    with pytest.raises(MeasureError):
        duty_cycle(time, value, 0.5)
