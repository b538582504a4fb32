import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches.duty import deck, preset
from sarild.duty import halving, settled_duty, steady_duty, window_duties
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


# SETTLING AND STOP TIME

def test_steady_duty_of_a_settled_clock():
    time, value = clock(0.47, cycles=120)
    assert steady_duty(time, value, 0.9, 50, time[-1]) == pytest.approx(0.47, abs=1e-3)


def test_steady_duty_with_swapped_edges_is_the_inverse():
    time, value = clock(0.47, cycles=120)
    assert steady_duty(time, 1.8 - value, 0.9, 50, time[-1]) == pytest.approx(0.53, abs=1e-3)


def test_a_moving_duty_fails():
    early_time, early = clock(0.46, cycles=60)
    late_time, late = clock(0.50, cycles=60)
    time = np.concatenate((early_time, early_time[-1] + late_time[1:]))
    value = np.concatenate((early, late[1:]))
    with pytest.raises(MeasureError):
        steady_duty(time, value, 0.9, 50, time[-1])
    with pytest.raises(MeasureError):
        steady_duty(time[::-1] * -1 + time[-1], value[::-1], 0.9, 50, time[-1])


def test_the_windows_keep_their_order():
    early_time, early = clock(0.46, cycles=60)
    late_time, late = clock(0.50, cycles=60)
    time = np.concatenate((early_time, early_time[-1] + late_time[1:]))
    value = np.concatenate((early, late[1:]))
    older, newer = window_duties(time, value, 0.9, 50)
    assert older < newer
    assert newer == pytest.approx(0.50, abs=1e-3)


def test_a_small_move_is_settled():
    early_time, early = clock(0.500, cycles=60)
    late_time, late = clock(0.501, cycles=60)
    time = np.concatenate((early_time, early_time[-1] + late_time[1:]))
    value = np.concatenate((early, late[1:]))
    assert steady_duty(time, value, 0.9, 50, time[-1]) == pytest.approx(0.501, abs=1e-3)


def test_a_waveform_that_ends_early_fails():
    time, value = clock(0.5, cycles=120)
    with pytest.raises(MeasureError):
        steady_duty(time, value, 0.9, 50, time[-1] * 1.1)


def test_a_file_cut_between_rows_fails():
    # the rows are whole, but the run was to reach 20 ns
    time, (value, _) = read_wrdata(CASES / "duty_cut_between_rows.txt", 2)
    assert settled_duty(time, value, 0.9, 5) == pytest.approx(0.5, abs=0.02)
    with pytest.raises(MeasureError):
        steady_duty(time, value, 0.9, 5, 20e-9)


def test_too_few_cycles_for_two_windows_fail():
    time, value = clock(0.5, cycles=80)
    with pytest.raises(MeasureError):
        steady_duty(time, value, 0.9, 50, time[-1])


# PRESETS

def test_presets_name_both_codes():
    for name in ("tt", "ss_hot", "ff_cold"):
        band, dac, made_by = preset(name)
        assert 0 <= band <= 15 and 0 <= dac <= 15
        assert made_by


def test_a_corner_without_presets_fails():
    with pytest.raises(MeasureError):
        preset("nocorner")


# DECK

def test_deck_sets_the_preset_bits():
    text = deck(4, 6, 700e-9, 400e-9, "duty.txt")
    for bit, level in enumerate((0, 0, 1, 0)):
        assert f"vband{bit} band{bit} 0 {{{level}*vdd}}" in text
    for bit, level in enumerate((0, 1, 1, 0)):
        assert f"vdac{bit} dac{bit} 0 {{{level}*vdd}}" in text


def test_deck_places_every_cell_of_the_bench():
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "sarild.toml").read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "duty")
    placed = set(re.findall(r"^x\w+ .* (\w+)$", deck(4, 6, 700e-9, 400e-9, "duty.txt"), re.M))
    assert set(cells) <= placed


# HALVING

def chain(f_out, f_in=3.192e9, stop=60e-9, phase=0.4):
    time = np.arange(0.0, stop, 1 / (50 * f_in))
    source = 0.6 * np.sin(2 * np.pi * f_in * time)
    output = 0.8 * np.sin(2 * np.pi * f_out * time + phase)
    return time, output, source


def test_exact_half_is_locked():
    time, output, source = chain(1.596e9)
    state = halving(time, output, source, 50)
    assert state.locked
    assert state.period_ratio == pytest.approx(2.0, abs=1e-4)


def test_a_free_running_output_is_not_locked():
    time, output, source = chain(1.586e9)
    state = halving(time, output, source, 50)
    assert not state.locked
    assert state.period_ratio == pytest.approx(3.192 / 1.586, rel=1e-3)


def test_a_slow_slip_is_not_locked():
    time, output, source = chain(1.596e9 * (1 + 1e-4))
    assert not halving(time, output, source, 50).locked


def test_output_at_the_source_frequency_is_not_locked():
    time, output, source = chain(3.192e9)
    assert not halving(time, output, source, 50).locked


def test_swapped_output_and_source_fail():
    time, output, source = chain(1.596e9)
    with pytest.raises(MeasureError):
        halving(time, source, output, 50)


def test_a_dead_or_truncated_output_is_not_locked():
    time, output, source = chain(1.596e9)
    assert not halving(time, 1e-3 * np.ones_like(time), source, 50).locked
    short = time < 20e-9
    assert not halving(time[short], output[short], source[short], 50).locked


def test_halving_of_a_garbled_waveform_fails():
    time, output, source = chain(1.596e9)
    source[len(source) // 2] = np.nan
    with pytest.raises(MeasureError):
        halving(time, output, source, 50)
