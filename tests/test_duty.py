from pathlib import Path

import numpy as np
import pytest

from sarild.duty import settled_duty
from sarild.measure import MeasureError
from sarild.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"


def clock(duty, cycles=80, frequency_hz=1.6e9, points=100, edge=0.05):
    """A trapezoid clock of DUTY at half swing, its edges EDGE of a period long."""
    time = np.linspace(0.0, cycles / frequency_hz, cycles * points + 1)
    phase = (time * frequency_hz + edge) % 1.0 - edge
    shape = np.minimum(phase / edge + 0.5, (duty - phase) / edge + 0.5)
    return time, 1.8 * np.clip(shape, 0.0, 1.0)


def test_known_duty_over_the_last_cycles():
    time, value = clock(0.47)
    assert settled_duty(time, value, 0.9, 50) == pytest.approx(0.47, abs=1e-3)


def test_swapped_edges_read_as_the_inverse():
    time, value = clock(0.42)
    assert settled_duty(time, value, 0.9, 50) == pytest.approx(0.42, abs=1e-3)
    assert settled_duty(time, 1.8 - value, 0.9, 50) == pytest.approx(0.58, abs=1e-3)


def test_only_the_last_cycles_count():
    early_time, early = clock(0.30, cycles=40)
    late_time, late = clock(0.50, cycles=60)
    time = np.concatenate((early_time, early_time[-1] + late_time[1:]))
    value = np.concatenate((early, late[1:]))
    assert settled_duty(time, value, 0.9, 50) == pytest.approx(0.50, abs=1e-3)


def test_half_rate_clock_keeps_its_duty():
    time, value = clock(0.5, frequency_hz=0.8e9)
    assert settled_duty(time, value, 0.9, 30) == pytest.approx(0.5, abs=1e-3)


def test_too_few_cycles_fail():
    time, value = clock(0.5, cycles=30)
    with pytest.raises(MeasureError):
        settled_duty(time, value, 0.9, 50)


def test_a_stuck_output_fails():
    time = np.linspace(0.0, 50e-9, 5001)
    with pytest.raises(MeasureError):
        settled_duty(time, np.full_like(time, 1.8), 0.9, 50)


def test_garbled_waveform_fails():
    time, value = clock(0.5)
    value[len(value) // 2] = np.nan
    with pytest.raises(MeasureError):
        settled_duty(time, value, 0.9, 50)


def test_truncated_wrdata_file_fails():
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "duty_truncated.txt", 2)
