from pathlib import Path

import numpy as np
import pytest

from sarild.ilfd import (calibrate_window, chirp_edge, count_of, free_frequency, lock_state, loop_gain,
                         peak_amplitude, search_edge, smallest_step, tank_resistance, worst_edges)
from sarild.measure import MeasureError
from sarild.spice import SimulationError, read_wrdata

CASES = Path(__file__).parent / "cases"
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
        read_wrdata(CASES / "ilfd_truncated.txt", 7)
    with pytest.raises(SimulationError):
        read_wrdata(CASES / "ilfd_absent.txt", 2)


# LOCK AT THE CMOS OUTPUT
def cmos(f_out, low=0.0, high=1.8, f_in=F_IN, stop=40e-9):
    time = np.arange(0, stop, 1 / (50 * f_in))
    reference = 0.35 * np.sin(2 * np.pi * f_in * time)
    square = np.tanh(6 * np.sin(2 * np.pi * f_out * time + 0.7))
    output = low + (high - low) * (square + 1) / 2
    return time, output, reference


def test_cmos_output_locked_rail_to_rail():
    state = lock_state(*cmos(F_IN / 2), level=0.9, rails=(0.0, 1.8))
    assert state.locked and state.swing == pytest.approx(1.8, rel=0.01)


def test_cmos_output_short_of_the_rails_is_unlocked():
    state = lock_state(*cmos(F_IN / 2, 0.5, 1.3), level=0.9, rails=(0.0, 1.8))
    assert not state.locked
    assert state.period_ratio == pytest.approx(2.0, abs=1e-4)
    assert lock_state(*cmos(F_IN / 2, 0.5, 1.3), level=0.9).locked


def test_cmos_output_at_the_input_frequency_is_unlocked():
    assert not lock_state(*cmos(F_IN), level=0.9, rails=(0.0, 1.8)).locked
    assert not lock_state(*cmos(F_IN / 4), cycles=30, level=0.9, rails=(0.0, 1.8)).locked


def test_cmos_output_one_cycle_short_of_the_rails_is_unlocked():
    time, output, reference = cmos(F_IN / 2)
    late = time > time[-1] - 10 / F_IN
    dip = late & (time < time[-1] - 8 / F_IN)
    output[dip] = 0.9 + 0.5 * (output[dip] - 0.9)
    assert not lock_state(time, output, reference, level=0.9, rails=(0.0, 1.8)).locked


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


# CALIBRATION COUNTS
def test_count_of_known_answer():
    # 1.596 GHz out is 3.192 GHz at the VCO, 255.36 counts of 12.5 MHz
    assert count_of(1.596e9) == 255
    assert count_of(1.596e9, ratio=1) == 127
    assert count_of(1.6e9) == 256


def test_count_of_bad_input():
    for value in (float("nan"), 0.0, -1.6e9):
        with pytest.raises(MeasureError):
            count_of(value)


# WINDOW
def reader(table):
    calls = []

    def count(code):
        calls.append(code)
        return table[code]
    return count, calls


def test_window_from_predicted_code():
    table = [240, 244, 248, 251, 255, 256, 255, 256, 256, 259, 262, 265, 268, 271, 274, 277]
    count, calls = reader(table)
    first, last, middle, _ = calibrate_window(count, 6)
    assert (first, last, middle) == (4, 8, 6)
    assert calls == [6, 7, 8, 9, 5, 4, 3]


def test_window_counts_within_one_of_each_other():
    # 254 and 256 are both within 1 of 255 but not of each other
    table = [240, 244, 248, 251, 254, 255, 256, 256, 259, 262, 265, 268, 271, 274, 277, 280]
    first, last, middle, _ = calibrate_window(reader(table)[0], 5)
    assert (first, last, middle) == (5, 7, 6)
    first, last, middle, _ = calibrate_window(reader(table[::-1])[0], 10)
    assert (first, last, middle) == (8, 10, 9)


def test_window_by_full_pass():
    # the predicted code is outside the window, so every code from 0 is read
    table = [250, 255, 255, 256, 260, 264, 268, 272, 276, 280, 284, 288, 292, 296, 300, 304]
    count, calls = reader(table)
    first, last, middle, _ = calibrate_window(count, 9)
    assert (first, last, middle) == (1, 3, 2)
    assert 0 in calls


def test_window_at_the_top_of_the_dac():
    table = [200 + 4 * code for code in range(13)] + [255, 256, 256]
    first, last, middle, _ = calibrate_window(reader(table)[0], 2)
    assert (first, last, middle) == (13, 15, 14)


def test_small_steps_read_as_a_window():
    # unlocked codes half a count apart look like a locked run, which is why the
    # DAC steps must be three counts or more; steps of one count never do
    first, last, _, _ = calibrate_window(reader([250 + code // 2 for code in range(16)])[0], 5)
    assert last - first + 1 >= 3
    assert calibrate_window(reader(list(range(250, 266)))[0], 5)[2] is None


def test_no_window():
    table = [240 + 3 * code for code in range(16)]
    first, last, middle, counts = calibrate_window(reader(table)[0], 5)
    assert middle is None and len(counts) == 16
    dead = [255, None, 255, 256, None, 255, None, 250, 245, 240, 235, 230, 225, 220, 215, 210]
    assert calibrate_window(reader(dead)[0], 2)[2] is None
    with pytest.raises(ValueError):
        calibrate_window(reader(table)[0], 16)


# SOURCE AND AMPLITUDE
def test_tank_resistance_known_answer():
    # 1.2 nH, Q of 10 at 3.2 GHz: 24.1 ohm of reactance, 2.41 ohm in series, 241 ohm across
    assert tank_resistance(1.2e-9, 3.2e9, 10, 3.2e9) == pytest.approx(241.3, rel=1e-3)
    assert tank_resistance(1.2e-9, 3.2e9, 20, 3.2e9) == pytest.approx(482.5, rel=1e-3)
    with pytest.raises(MeasureError):
        tank_resistance(1.2e-9, 3.2e9, 0, 3.2e9)


def test_peak_amplitude_known_answer():
    time = np.arange(0, 10e-9, 5e-12)
    value = 0.9 + 0.25 * np.sin(2 * np.pi * 3.2e9 * time)
    assert peak_amplitude(time, value, 2e-9) == pytest.approx(0.25, rel=1e-3)
    assert peak_amplitude(time, 2 * value, 2e-9) == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(MeasureError):
        peak_amplitude(time, value, 20e-9)
    with pytest.raises(MeasureError):
        peak_amplitude(time[:-1], value, 2e-9)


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


# SWEPT LOCK EDGE
def swept(f_start, rate, hold, f_leave, stop, f_free=1.62e9, step=1 / (50 * 3.4e9)):
    """Output that follows half a swept input until the input passes F_LEAVE, then free-runs."""
    time = np.arange(0, stop, step)
    later = np.maximum(time - hold, 0.0)
    f_in = f_start + rate * later
    input_cycles = f_start * time + 0.5 * rate * later ** 2
    leave = np.argmax((f_in - f_leave) * np.sign(rate) >= 0) if np.any((f_in - f_leave) * np.sign(rate) >= 0) \
        else time.size
    cycles = input_cycles / 2
    if leave < time.size:
        cycles[leave:] = cycles[leave] + f_free * (time[leave:] - time[leave])
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * cycles + 0.3)


def test_chirp_edge_upward_known_answer():
    rate, hold = 1.5e15, 25e-9
    time, output = swept(3.192e9, rate, hold, 3.31e9, hold + 140e-9, f_free=1.70e9)
    edge, at_end = chirp_edge(time, output, 0.9, 3.192e9, rate, hold)
    assert not at_end
    assert edge == pytest.approx(3.31e9, abs=15e6)


def test_chirp_edge_downward_known_answer():
    rate, hold = -1.5e15, 25e-9
    time, output = swept(3.192e9, rate, hold, 3.08e9, hold + 140e-9, f_free=1.50e9)
    edge, at_end = chirp_edge(time, output, 0.9, 3.192e9, rate, hold)
    assert not at_end
    assert edge == pytest.approx(3.08e9, abs=15e6)


def test_chirp_edge_sign_and_factor_of_two():
    # the same waveform read with the wrong sweep direction or twice the rate
    # leaves lock at once, so it cannot give an edge
    rate, hold = 1.5e15, 25e-9
    time, output = swept(3.192e9, rate, hold, 3.31e9, hold + 140e-9, f_free=1.70e9)
    wrong_sign = chirp_edge(time, output, 0.9, 3.192e9, -rate, hold)[0]
    assert abs(wrong_sign - 3.31e9) > 50e6
    double = chirp_edge(time, output, 0.9, 3.192e9, 2 * rate, hold)[0]
    assert abs(double - 3.31e9) > 50e6


def test_chirp_edge_reaches_the_sweep_end():
    rate, hold = 1.5e15, 25e-9
    time, output = swept(3.192e9, rate, hold, 9e9, hold + 140e-9)
    edge, at_end = chirp_edge(time, output, 0.9, 3.192e9, rate, hold)
    assert at_end and edge == pytest.approx(3.192e9 + rate * 140e-9, abs=10e6)


def test_chirp_edge_unlocked_start_fails():
    rate, hold = 1.5e15, 25e-9
    time, output = swept(3.192e9, rate, hold, 3.0e9, hold + 140e-9, f_free=1.65e9)
    with pytest.raises(MeasureError):
        chirp_edge(time, output, 0.9, 3.192e9, rate, hold)


def test_chirp_edge_judges_the_end_of_the_hold():
    # the divider pulls in late in a 60 ns hold, as weak codes do at ss_hot:
    # free-running at 1.55 GHz until 50 ns, then half the input
    rate, hold, pulled = -1.5e15, 60e-9, 50e-9
    step = 1 / (50 * 3.4e9)
    time = np.arange(0, hold + 100e-9, step)
    later = np.maximum(time - hold, 0.0)
    follow = (3.192e9 * time + 0.5 * rate * later ** 2) / 2
    free = 1.55e9 * time
    cycles = np.where(time < pulled, free, follow - follow[np.argmax(time >= pulled)] + free[np.argmax(time >= pulled)])
    output = 0.9 + 0.9 * np.sin(2 * np.pi * cycles)
    edge, at_end = chirp_edge(time, output, 0.9, 3.192e9, rate, hold)
    assert at_end and edge == pytest.approx(3.192e9 + rate * 100e-9, abs=10e6)
    # still free-running when the sweep starts
    late = np.where(time < hold + 10e-9, free, cycles)
    with pytest.raises(MeasureError):
        chirp_edge(time, 0.9 + 0.9 * np.sin(2 * np.pi * late), 0.9, 3.192e9, rate, hold)


def test_chirp_edge_bad_input():
    rate, hold = 1.5e15, 25e-9
    time, output = swept(3.192e9, rate, hold, 3.31e9, hold + 140e-9)
    with pytest.raises(MeasureError):
        chirp_edge(time[:2000], output[:2000], 0.9, 3.192e9, rate, hold)
    with pytest.raises(MeasureError):
        chirp_edge(time, output[:-3], 0.9, 3.192e9, rate, hold)
    with pytest.raises(MeasureError):
        chirp_edge(time, output, 0.9, 3.192e9, 0.0, hold)
    with pytest.raises(MeasureError):
        chirp_edge(time, np.full_like(time, 0.9), 0.9, 3.192e9, rate, hold)


# LOOP GAIN
def tank(frequency, conductance, capacitance=1.5e-12, inductance=6.6e-9):
    omega = 2 * np.pi * frequency
    return conductance + 1j * (omega * capacitance - 1 / (omega * inductance))


def test_loop_gain_known_answer():
    frequency = np.linspace(1.0e9, 2.4e9, 281)
    resonance = 1 / (2 * np.pi * np.sqrt(1.5e-12 * 6.6e-9))
    # 3 mS of loss, the core takes 6 mS away: a gain of 2
    found, gain = loop_gain(frequency, tank(frequency, -3e-3), tank(frequency, 3e-3))
    assert found == pytest.approx(resonance, rel=1e-3)
    assert gain == pytest.approx(2.0, rel=1e-3)
    assert loop_gain(frequency, tank(frequency, 1e-3), tank(frequency, 3e-3))[1] == pytest.approx(2 / 3, rel=1e-3)


def test_loop_gain_swapped_runs():
    frequency = np.linspace(1.0e9, 2.4e9, 281)
    assert loop_gain(frequency, tank(frequency, 3e-3), tank(frequency, 1e-3))[1] == pytest.approx(-2.0, rel=1e-3)
    with pytest.raises(MeasureError):
        loop_gain(frequency, tank(frequency, 3e-3), tank(frequency, -3e-3))


def test_loop_gain_bad_input():
    frequency = np.linspace(1.0e9, 2.4e9, 281)
    active, passive = tank(frequency, -3e-3), tank(frequency, 3e-3)
    with pytest.raises(MeasureError):
        loop_gain(frequency[:-1], active, passive)
    with pytest.raises(MeasureError):
        loop_gain(frequency, active, np.zeros_like(passive))
    broken = active.copy()
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        loop_gain(frequency, broken, passive)
    # no resonance inside the sweep
    with pytest.raises(MeasureError):
        loop_gain(frequency, tank(frequency, -3e-3, capacitance=0.1e-12), passive)


# PASSIVE TANK FOR THE LOOP GAIN
def test_passive_ilfd_drops_the_core():
    from benches.ilfd import passive_ilfd
    text = (Path(__file__).parent.parent / "spice" / "ilfd.spice").read_text()
    passive = passive_ilfd("* other cells\n" + text + "\n.subckt ilfd_dac a b\n.ends ilfd_dac\n")
    names = [line.split()[0].upper() for line in passive.splitlines() if line.split()]
    assert names[0] == ".SUBCKT" and passive.split()[1] == "ilfd_passive"
    assert not {"XM1", "XM2", "XM3", "XM4", "XMPT"} & set(names)
    assert {"XMI", "XVA", "XVB", "XMR"} <= set(names)
    assert names[-1] == ".ENDS" and "ilfd_dac" not in passive


def test_passive_ilfd_missing_core_fails():
    from benches.ilfd import passive_ilfd
    text = (Path(__file__).parent.parent / "spice" / "ilfd.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith("XM3 "))
    with pytest.raises(MeasureError):
        passive_ilfd(cut)
    with pytest.raises(MeasureError):
        passive_ilfd(text.replace(".subckt ilfd ", ".subckt other_cell "))


def test_passive_ilfd_finds_renamed_split_fingers():
    from benches.ilfd import passive_ilfd
    text = (Path(__file__).parent.parent / "spice" / "ilfd.spice").read_text()
    extracted = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in {"XM1", "XM2", "XM3", "XM4", "XMPT"}:
            drain, gate, source, body = words[1:5]
            extracted.append(f"X{len(extracted)} {source} {gate} {drain} {body} {words[5]}\n+ w=5 l=0.15")
            extracted.append(f"X{len(extracted)} {drain} {gate} {source} {body} {words[5]} w=5 l=0.15")
        elif words and words[0].startswith("X") and words[0] != "XMI":
            extracted.append(f"X{len(extracted)} " + " ".join(words[1:]))
        else:
            extracted.append(line)
    passive = passive_ilfd("\n".join(extracted))
    assert not [line for line in passive.splitlines() if line.endswith("pfet_01v8 w=5 l=0.15")]
    assert passive.count("sky130_fd_pr__pfet_01v8") == text.count("sky130_fd_pr__pfet_01v8") - 5


def test_passive_ilfd_keeps_a_pfet_with_a_swapped_gate():
    from benches.ilfd import passive_ilfd
    text = (Path(__file__).parent.parent / "spice" / "ilfd.spice").read_text()
    # XM3's gate moved to the other tank node is no longer the core's switch
    moved = text.replace("XM3 sa tb tp tp", "XM3 sa ta tp tp")
    with pytest.raises(MeasureError):
        passive_ilfd(moved)


# COUNT SESSION
BITS = """
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
R3 c3 0 1k
R2 c2 0 1k
R1 c1 0 1k
R0 c0 0 1k
"""
# ln of a negative number stops the operating point at every code with bit 1 set
NO_BIT_1 = "Bbad bad 0 v = ln(0.9 - v(c1))\nRbad bad 0 1k\n"


def session(tmp_path, monkeypatch, circuit):
    from benches.ilfd import CountSession
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".param vdd=1.8\n")
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    folder = tmp_path / "run"
    folder.mkdir()
    return CountSession(folder, "counts", circuit, 1.8, 1e-9, 0.1e-9, "v(c3) v(c2) v(c1) v(c0)")


def code_of(values):
    return sum(int(level > 0.9) << bit for bit, level in zip((3, 2, 1, 0), values[:, -1]))


def test_session_reads_codes_one_after_another(tmp_path, monkeypatch):
    with session(tmp_path, monkeypatch, BITS + NO_BIT_1) as counts:
        for code in (5, 1, 12, 9):
            time, values = counts.simulate(code)
            assert time[-1] == pytest.approx(1e-9)
            assert code_of(values) == code
    assert "tran" in (tmp_path / "run" / "counts.log").read_text()


def test_failed_code_never_gives_the_last_waves(tmp_path, monkeypatch):
    with pytest.raises(SimulationError, match="code 6"):
        with session(tmp_path, monkeypatch, BITS + NO_BIT_1) as counts:
            assert code_of(counts.simulate(5)[1]) == 5
            counts.simulate(6)


def test_session_on_a_deck_that_does_not_load_fails(tmp_path, monkeypatch):
    with pytest.raises(SimulationError):
        with session(tmp_path, monkeypatch, BITS + "X1 c0 0 no_such_cell\n") as counts:
            counts.simulate(5)


def test_prompt_does_not_hide_an_error():
    from benches.ilfd import bad_line
    assert bad_line("ngspice 34 -> Error: no such vector v(out)")
    assert bad_line("doAnalyses: TRAN:  Timestep too small; initial timepoint: cause unrecorded.")
    assert not bad_line("ngspice 35 -> destroy all")
    assert not bad_line("Note: Starting true gmin stepping")


# START FROM THE SEED
def grown(rate, stop=200e-9, seed_at=2e-9, seed_volts=1.4e-4, final=0.6, f_out=1.6e9):
    time = np.arange(0, stop, 1 / (100 * f_out))
    envelope = np.minimum(seed_volts * np.exp(rate * np.maximum(time - seed_at, 0)), final) * (time > seed_at)
    return time, envelope * np.sin(2 * np.pi * f_out * time)


def test_fast_start_is_read_with_its_rate():
    from sarild.ilfd import start_from_seed
    begun = start_from_seed(*grown(4e8), 2e-9, 1 / 1.6e9)
    assert begun.time == pytest.approx(np.log(0.9 * 0.6 / 1.4e-4) / 4e8, abs=1e-9)
    assert begun.rate == pytest.approx(4e8, rel=0.02)


def test_slow_start_lands_after_the_settling_cycles():
    from sarild.ilfd import start_from_seed
    begun = start_from_seed(*grown(4e7), 2e-9, 1 / 1.6e9)
    assert begun.time > 160e-9


def test_seed_that_never_grows_has_not_started():
    from sarild.ilfd import start_from_seed
    begun = start_from_seed(*grown(0.0), 2e-9, 1 / 1.6e9)
    assert begun.time == float("inf")


def test_run_shorter_than_three_periods_fails():
    from sarild.ilfd import start_from_seed
    time, tank = grown(4e8, stop=3e-9)
    with pytest.raises(MeasureError):
        start_from_seed(time, tank, 2e-9, 1 / 1.6e9)


def test_seed_carries_a_tenth_of_a_femtocoulomb():
    from sarild.ilfd import SEED_C, seed
    words = seed(3.2e9, 1).replace("(", " ").replace(")", " ").split()
    level, delay, rise, fall, width = (float(word) for word in words[5:10])
    assert words[1:3] == ["tb", "ta"]
    assert level * (width + (rise + fall) / 2) == pytest.approx(SEED_C, rel=1e-3)
    assert delay == pytest.approx(2e-9 + 1 / 6.4e9)


def probe_waves(rate):
    time, tank = grown(rate, stop=2e-9 + 60e-9 + 52 / 1.6e9)
    reference = 0.3 * np.sin(2 * np.pi * 3.2e9 * time)
    output = 0.9 + 0.9 * np.tanh(20 * np.sin(2 * np.pi * 1.6e9 * time))
    flat = np.full_like(time, 0.7)
    return time, [tank, reference, output, -2e-3 + 0 * time, -1e-3 + 0 * time, flat, reference, reference]


@pytest.mark.parametrize("rate, locked", [(4e8, True), (1e8, False)])
def test_probe_still_growing_in_its_judged_cycles_is_unlocked(rate, locked, tmp_path, monkeypatch):
    from benches.ilfd import Bench
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    bench = Bench(1.8)
    time, values = probe_waves(rate)
    found = bench.judge(4, 3.2e9, False, 50, time, values, 0, 60)
    assert found["state"].locked is locked
