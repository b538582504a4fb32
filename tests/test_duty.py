import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from benches.dcc_range import brackets
from benches.dcc_range import deck as range_deck
from benches.duty import deck, preset
from sarild.duty import (correction_range, cycle_duties, halving, settled_duty, settling, steady_duty,
                         window_duties)
from sarild.ilfd import seed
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


def stopped_clock(duty, stop_early_s, cycles=520, frequency_hz=1.6e9, points=100):
    """A clock that stops toggling STOP_EARLY_S before the end and stays low."""
    time, value = clock(duty, cycles=cycles, frequency_hz=frequency_hz, points=points)
    stopped = time > time[-1] - stop_early_s
    first = np.argmax(stopped)
    low_from = first + np.argmax(value[first:] < 0.9)  # wait for the high phase under way to end
    value[low_from:] = 0.0
    return time, value


def test_a_clock_that_stops_40_ns_early_fails():
    # 520 cycles at 1.6 GHz is 325 ns: the 50-cycle windows before the stop are steady.
    time, value = stopped_clock(0.50, 40e-9)
    with pytest.raises(MeasureError, match="stopped"):
        steady_duty(time, value, 0.9, 50, time[-1])
    with pytest.raises(MeasureError, match="stopped"):
        steady_duty(time, 1.8 - value, 0.9, 50, time[-1])


def test_a_clock_that_runs_to_the_end_passes_the_edge_check():
    time, value = clock(0.50, cycles=520)
    assert steady_duty(time, value, 0.9, 50, time[-1]) == pytest.approx(0.50, abs=1e-3)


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


def test_deck_starts_the_ilfd_from_the_seed_without_a_kick():
    text = deck(4, 6, 700e-9, 400e-9, "duty.txt")
    assert seed(3.192e9) in text
    kicked = [line for line in text.splitlines() if line.lower().startswith("ikick")]
    assert kicked and all(" tp tn " in line for line in kicked)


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


# SETTLING

def settling_clock(duty_of, cycles=400, frequency_hz=1.6e9, points=100, edge=0.05):
    """A trapezoid clock whose duty in each cycle is DUTY_OF(start time of the cycle)."""
    time = np.linspace(0.0, cycles / frequency_hz, cycles * points + 1)
    count = np.floor(time * frequency_hz + edge)
    phase = (time * frequency_hz + edge) % 1.0 - edge
    duty = duty_of(count / frequency_hz)
    shape = np.minimum(phase / edge + 0.5, (duty - phase) / edge + 0.5)
    return time, 1.8 * np.clip(shape, 0.0, 1.0)


def exponential(start, final=0.5, tau=20e-9):
    return lambda time: final + (start - final) * np.exp(-time / tau)


def test_cycle_duties_of_a_steady_clock():
    # the clock starts on a rising crossing, which is not counted
    time, value = clock(0.47)
    starts, duties = cycle_duties(time, value, 0.9)
    assert duties.size == 78
    assert np.allclose(duties, 0.47, atol=1e-3)
    assert np.diff(starts) == pytest.approx(1 / 1.6e9, rel=1e-3)


def test_a_glitch_splits_a_cycle_outside_the_band():
    time, value = clock(0.5)
    glitch = (time > 10.2 / 1.6e9) & (time < 10.25 / 1.6e9)
    value[glitch] = 0.0
    starts, duties = cycle_duties(time, value, 0.9)
    assert duties.size == 79
    assert duties[9] > 0.7 and duties[10] < 0.4
    result = settling(starts, duties, 0.48, 0.52, 20)
    assert result.time == pytest.approx(11 / 1.6e9, abs=0.1 / 1.6e9)


def test_exponential_settle_from_above_and_below():
    # 6 points off with a 20 ns time constant: 2 points at 20 ln 3 ns, 0.5 at 20 ln 12 ns
    period = 1 / 1.6e9
    for start in (0.56, 0.44):
        time, value = settling_clock(exponential(start))
        starts, duties = cycle_duties(time, value, 0.9)
        band = settling(starts, duties, 0.48, 0.52, 50)
        near = settling(starts, duties, 0.495, 0.505, 50)
        assert band.settled and near.settled and not band.first_cycle
        assert band.time == pytest.approx(20e-9 * np.log(3), abs=1.5 * period)
        assert near.time == pytest.approx(20e-9 * np.log(12), abs=1.5 * period)


def test_inverted_clock_settles_at_the_same_time():
    time, value = settling_clock(exponential(0.56))
    starts, duties = cycle_duties(time, 1.8 - value, 0.9)
    assert np.nanmean(duties[-50:]) == pytest.approx(0.5, abs=1e-3)
    result = settling(starts, duties, 0.48, 0.52, 50)
    assert result.time == pytest.approx(20e-9 * np.log(3), abs=2 / 1.6e9)


def test_a_clock_inside_from_the_start():
    time, value = settling_clock(exponential(0.51))
    starts, duties = cycle_duties(time, value, 0.9)
    result = settling(starts, duties, 0.48, 0.52, 50)
    assert result.settled and result.first_cycle
    assert result.time == starts[0]


def test_a_duty_that_never_settles():
    wobble = lambda time: 0.5 + 0.03 * np.sign(np.sin(2 * np.pi * time / 40e-9))
    time, value = settling_clock(wobble)
    starts, duties = cycle_duties(time, value, 0.9)
    result = settling(starts, duties, 0.48, 0.52, 50)
    assert not result.settled and np.isnan(result.time)
    assert "only the last" in result.reason or "last cycle" in result.reason


def test_a_duty_settled_outside_the_band():
    time, value = settling_clock(exponential(0.50, final=0.55))
    starts, duties = cycle_duties(time, value, 0.9)
    result = settling(starts, duties, 0.48, 0.52, 50)
    assert not result.settled
    assert "last cycle" in result.reason


def test_a_waveform_cut_before_it_shows_the_settle():
    # 0.5 points are reached at about 50 ns, so 110 cycles (69 ns) hold only about 30 inside
    time, value = settling_clock(exponential(0.56), cycles=110)
    starts, duties = cycle_duties(time, value, 0.9)
    assert settling(starts, duties, 0.48, 0.52, 50).settled
    result = settling(starts, duties, 0.495, 0.505, 50)
    assert not result.settled
    assert "50 needed" in result.reason


def test_settling_of_a_short_file_is_not_shown():
    time, (value, _) = read_wrdata(CASES / "duty_cut_between_rows.txt", 2)
    starts, duties = cycle_duties(time, value, 0.9)
    assert not settling(starts, duties, 0.48, 0.52, 50).settled


def test_settling_of_garbled_inputs_fails():
    time, value = settling_clock(exponential(0.56))
    value[100] = np.nan
    with pytest.raises(MeasureError):
        cycle_duties(time, value, 0.9)
    with pytest.raises(MeasureError):
        cycle_duties(time[:300], np.full(300, 1.8), 0.9)
    with pytest.raises(MeasureError):
        settling([1.0, 2.0], [0.5], 0.48, 0.52, 1)
    with pytest.raises(MeasureError):
        settling([2.0, 1.0], [0.5, 0.5], 0.48, 0.52, 1)
    with pytest.raises(MeasureError):
        settling([1.0, 2.0], [0.5, 0.5], 0.52, 0.48, 1)


# CORRECTION RANGE

SWEEP = [(0.30, 0.41), (0.35, 0.47), (0.40, 0.485), (0.46, 0.495), (0.50, 0.50),
         (0.54, 0.506), (0.60, 0.515), (0.65, 0.53), (0.70, None)]


def test_range_of_a_known_sweep():
    assert correction_range(SWEEP, 0.48, 0.52) == (0.40, 0.60, False, False)


def test_range_in_any_order():
    assert correction_range(SWEEP[::-1], 0.48, 0.52) == (0.40, 0.60, False, False)
    shuffled = [SWEEP[index] for index in (4, 8, 0, 6, 2, 7, 1, 5, 3)]
    assert correction_range(shuffled, 0.48, 0.52) == (0.40, 0.60, False, False)


def test_range_stops_at_the_first_failing_point():
    # a passing point beyond a failing one is not part of the range
    sweep = SWEEP[:6] + [(0.60, 0.53), (0.65, 0.51)]
    assert correction_range(sweep, 0.48, 0.52) == (0.40, 0.54, False, False)


def test_range_that_reaches_the_sweep_ends():
    sweep = [(0.45, 0.49), (0.50, 0.50), (0.55, 0.51)]
    assert correction_range(sweep, 0.48, 0.52) == (0.45, 0.55, True, True)


def test_range_without_a_passing_centre_fails():
    with pytest.raises(MeasureError):
        correction_range([(0.45, 0.49), (0.50, 0.53), (0.55, 0.51)], 0.48, 0.52)
    with pytest.raises(MeasureError):
        correction_range([(0.45, 0.49), (0.50, None), (0.55, 0.51)], 0.48, 0.52)


def test_range_of_garbled_sweeps_fails():
    with pytest.raises(MeasureError):
        correction_range([], 0.48, 0.52)
    with pytest.raises(MeasureError):
        correction_range([(np.nan, 0.5), (0.5, 0.5)], 0.48, 0.52)
    with pytest.raises(MeasureError):
        correction_range([(0.5, 0.5), (0.5, 0.49)], 0.48, 0.52)


# RANGE DECK

def test_range_deck_sets_the_source_high_time():
    text = range_deck("kit_cells.spice", 0.40, 1e-6, "range.txt")
    words = re.search(r"^vsource source 0 pulse\((.*)\)$", text, re.M).group(1).split()
    edge, width, period = float(words[3]), float(words[5]), float(words[6])
    assert period == pytest.approx(1 / 1.596e9, rel=1e-4)
    assert (width + edge) / period == pytest.approx(0.40, abs=1e-4)


def test_range_deck_without_room_for_the_edges_fails():
    for duty in (0.0, 0.02, 0.99):
        with pytest.raises(MeasureError):
            range_deck("kit_cells.spice", duty, 1e-6, "range.txt")


def test_range_deck_places_every_cell_of_its_bench():
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "sarild.toml").read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "dcc_range")
    text = range_deck("kit_cells.spice", 0.5, 1e-6, "range.txt")
    placed = set(re.findall(r"^x\w+ .* (\w+)$", text, re.M))
    assert set(cells) <= placed
    assert "sky130_fd_sc_hd__buf_4" in placed and "cload clk_out 0 100f" in text


def sweep_results(sweep):
    return [{"label": str(index), "source": entry[0] - 0.08, "in": entry[0], "out": entry[1]}
            for index, entry in enumerate(sweep)]


def test_edge_brackets_in_any_order():
    for sweep in (SWEEP, SWEEP[::-1]):
        pairs = brackets(sweep_results(sweep))
        assert [(lower["in"], upper["in"]) for lower, upper in (pairs["low"], pairs["high"])] == \
            [(0.35, 0.40), (0.60, 0.65)]


def test_no_bracket_at_the_end_of_the_sweep():
    pairs = brackets(sweep_results([(0.45, 0.49), (0.50, 0.50), (0.55, 0.53)]))
    assert list(pairs) == ["high"]


# CPU BY PART
def busy():
    import subprocess
    import sys
    subprocess.run([sys.executable, "-c", "sum(range(3 * 10 ** 6))"], check=True)


def test_cpu_parts_add_up_and_cpu_s_comes_last(capsys):
    from benches.duty import CpuParts
    parts = CpuParts()
    with parts.part("runs"):
        busy()
    with parts.part("fits"):
        pass
    with parts.part("runs"):
        busy()
    parts.report(total=12.0)
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["cpu_runs_s", "cpu_fits_s", "cpu_s"]
    assert float(lines[0].split(" = ")[1]) > 0
    assert lines[-1] == "cpu_s = 12.0"


def test_cpu_part_that_fails_is_still_counted():
    from benches.duty import CpuParts
    parts = CpuParts()
    with pytest.raises(RuntimeError):
        with parts.part("runs"):
            busy()
            raise RuntimeError("the run failed")
    assert parts.parts["runs"] > 0
