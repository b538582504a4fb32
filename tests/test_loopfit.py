from pathlib import Path

import numpy as np
import pytest

from sarild import loopfit
from sarild.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


# TUNING FIT

def test_control_for_a_known_parabola():
    vctrl = np.array([0.6, 0.9, 1.2])
    frequency = 3.2e9 + 100e6 * (vctrl - 0.9) - 40e6 * (vctrl - 0.9) ** 2
    # 3.2e9 + 100e6 x - 40e6 x^2 = 3.19e9 at x = -0.0961
    found, slope = loopfit.control_for(vctrl, frequency, 3.19e9, 0.45, 1.35)
    x = found - 0.9
    assert 3.2e9 + 100e6 * x - 40e6 * x * x == pytest.approx(3.19e9, abs=1.0)
    assert found == pytest.approx(0.8039, abs=1e-3)
    assert slope == pytest.approx(100e6 - 80e6 * x, rel=1e-9)


def test_control_for_a_falling_curve():
    vctrl = np.array([0.6, 0.9, 1.2])
    found, slope = loopfit.control_for(vctrl, 3.3e9 - 100e6 * vctrl, 3.2e9, 0.45, 1.35)
    assert found == pytest.approx(1.0)
    assert slope == pytest.approx(-100e6)


def test_target_out_of_reach_fails():
    vctrl = np.array([0.6, 0.9, 1.2])
    frequency = 3.0e9 + 100e6 * vctrl
    with pytest.raises(MeasureError, match="does not reach"):
        loopfit.control_for(vctrl, frequency, 3.192e9, 0.45, 1.35)
    # reached only beyond the pump's compliance
    with pytest.raises(MeasureError):
        loopfit.control_for(vctrl, frequency, 3.14e9, 0.45, 1.35)


def test_control_for_needs_three_clean_points():
    with pytest.raises(MeasureError):
        loopfit.control_for([0.6, 0.9], [3.18e9, 3.2e9], 3.19e9, 0.45, 1.35)
    with pytest.raises(MeasureError):
        loopfit.control_for([0.6, 0.9, 1.2], [3.18e9, np.nan, 3.22e9], 3.19e9, 0.45, 1.35)
    with pytest.raises(MeasureError):
        loopfit.control_for([1.2, 0.9, 0.6], [3.22e9, 3.2e9, 3.18e9], 3.19e9, 0.45, 1.35)


# OPERATING POINT

def test_slope_of_a_parabola_at_an_inner_point():
    vctrl = np.array([0.45, 0.6, 0.75, 0.9, 1.05, 1.2])
    frequency = 3.2e9 + 100e6 * (vctrl - 0.9) - 80e6 * (vctrl - 0.9) ** 2
    value, slope = loopfit.operating_point(vctrl, frequency, 0.95)
    assert value == pytest.approx(3.2e9 + 5e6 - 80e6 * 0.0025)
    assert slope == pytest.approx(100e6 - 160e6 * 0.05)


def test_operating_point_outside_table_fails():
    vctrl = np.array([0.6, 0.75, 0.9])
    with pytest.raises(MeasureError):
        loopfit.operating_point(vctrl, 3.2e9 + 1e8 * vctrl, 0.95)


# PUMP

def test_printed_pump_currents():
    values = loopfit.printed_values((CASES / "loop_pump.log").read_text(),
                                    ["pump_idle", "pump_up", "pump_dn"])
    pump = loopfit.pump_currents(values["pump_idle"], values["pump_up"], values["pump_dn"])
    assert pump["offset"] == pytest.approx(12.5166e-6)
    assert pump["up"] == pytest.approx(100.2775e-6)
    assert pump["down"] == pytest.approx(100.3814e-6)


@pytest.mark.parametrize("case", ["loop_pump_garbled.log", "loop_pump_cut.log"])
def test_garbled_or_cut_pump_log_fails(case):
    with pytest.raises(MeasureError):
        loopfit.printed_values((CASES / case).read_text(), ["pump_idle", "pump_up", "pump_dn"])


def test_swapped_pump_switches_fail():
    with pytest.raises(MeasureError):
        loopfit.pump_currents(-12.5e-6, -112.5e-6, 87.5e-6)


def test_unequal_pump_sides_in_both_orders():
    pump = loopfit.pump_currents(-10e-6, 80e-6, -130e-6)
    assert (pump["up"], pump["down"]) == pytest.approx((90e-6, 120e-6))
    pump = loopfit.pump_currents(-10e-6, 110e-6, -100e-6)
    assert (pump["up"], pump["down"]) == pytest.approx((120e-6, 90e-6))


# ILFD PROBE

def clocks(ratio=2.0, low=0.0, high=VDD, cycles=120, f_vco=3.192e9):
    time = np.arange(0, cycles / f_vco, 1 / (50 * f_vco))
    vco = 0.5 * np.sin(2 * np.pi * f_vco * time)
    phase = np.sin(2 * np.pi * f_vco / ratio * time + 0.3)
    output = low + (high - low) * np.clip(0.5 + 2 * phase, 0, 1)
    return time, vco, output


def test_probe_locks_on_an_exact_half():
    probe = loopfit.ilfd_probe(*clocks(), VDD)
    assert probe["locked"]
    assert probe["period_ratio"] == pytest.approx(2.0, abs=1e-4)


def test_probe_of_an_ilfd_1p4_pct_fast_fails():
    probe = loopfit.ilfd_probe(*clocks(ratio=2 / 1.014), VDD)
    assert not probe["locked"]


def test_probe_needs_a_rail_to_rail_output():
    assert not loopfit.ilfd_probe(*clocks(low=0.5, high=1.3), VDD)["locked"]


def test_probe_of_a_dead_output_fails():
    time, vco, _ = clocks()
    assert not loopfit.ilfd_probe(time, vco, np.full(time.size, 0.9), VDD)["locked"]


def test_held_frequency_known_answer():
    time, vco, _ = clocks(cycles=200)
    assert loopfit.held_frequency(time, vco, 30e-9) == pytest.approx(3.192e9, rel=1e-5)
    with pytest.raises(MeasureError):
        loopfit.held_frequency(time, vco, 1e-9)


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


# PUMP CHARGE AGAINST THE PHASE ERROR

def test_pump_line_known_answer():
    offsets = np.array([0.6e-9, 1.5e-9, 2.4e-9])
    # 105 uA of gain and a zero at 0.86 ns
    charges = 105e-6 * (offsets - 0.86e-9)
    line = loopfit.pump_line(offsets, charges, 10e-9)
    assert line["gain"] == pytest.approx(105e-6)
    assert line["lock_offset"] == pytest.approx(0.86e-9)
    assert line["linearity"] < 1e-9
    backwards = loopfit.pump_line(offsets[::-1], charges[::-1], 10e-9)
    assert backwards["lock_offset"] == pytest.approx(0.86e-9)


def test_dead_or_swapped_pump_line_fails():
    offsets = [0.6e-9, 1.5e-9, 2.4e-9]
    with pytest.raises(MeasureError):
        loopfit.pump_line(offsets, [-125e-15] * 3, 10e-9)
    with pytest.raises(MeasureError):
        loopfit.pump_line(offsets, [30e-15, -60e-15, -150e-15], 10e-9)
    with pytest.raises(MeasureError):
        loopfit.pump_line(offsets, [30e-15, np.nan, -150e-15], 10e-9)


def test_effective_offset_reproduces_the_lock_offset():
    current = loopfit.effective_offset(0.86e-9, 105e-6, 100e-6, 250e-12, 10e-9)
    # up charge over lock plus reset balances the down overlap and the offset
    assert 105e-6 * (0.86e-9 + 250e-12) == pytest.approx(100e-6 * 250e-12 + current * 10e-9)
    assert current == pytest.approx(9.155e-6, rel=1e-3)


# LOADED FILTER

DRAWN = {"r1": 20e3, "c1": 100e-12, "c2": 2.2e-12, "r3": 10e3, "c3": 0.75e-12}
LOADED = {"r1": 19.8e3, "c1": 101e-12, "c2": 2.3e-12, "r3": 9.8e3, "c3": 1.4e-12}
SWEEP = np.logspace(4, 9, 51)


def test_filter_fit_known_answer():
    pump, transfer = loopfit.filter_response(LOADED, SWEEP)
    values, worst = loopfit.filter_values(SWEEP, pump, pump * transfer, DRAWN)
    assert worst < 1e-6
    for key, value in LOADED.items():
        assert values[key] == pytest.approx(value, rel=1e-4)


def test_filter_fit_tells_c3_from_c2():
    # the same capacitance moved from C3 to C2
    moved = dict(LOADED, c2=LOADED["c2"] + 0.65e-12, c3=LOADED["c3"] - 0.65e-12)
    pump, transfer = loopfit.filter_response(moved, SWEEP)
    values, _ = loopfit.filter_values(SWEEP, pump, pump * transfer, DRAWN)
    assert values["c3"] == pytest.approx(0.75e-12, rel=1e-3)
    assert values["c2"] == pytest.approx(2.95e-12, rel=1e-3)


def test_swapped_filter_nodes_fail():
    pump, transfer = loopfit.filter_response(LOADED, SWEEP)
    with pytest.raises(MeasureError, match="does not fit"):
        loopfit.filter_values(SWEEP, pump * transfer, pump, DRAWN)


def test_garbled_filter_response_fails():
    pump, transfer = loopfit.filter_response(LOADED, SWEEP)
    control = pump * transfer
    with pytest.raises(MeasureError):
        loopfit.filter_values(SWEEP[:10], pump[:10], control[:10], DRAWN)
    with pytest.raises(MeasureError):
        loopfit.filter_values(SWEEP, np.where(SWEEP > 1e6, np.nan, pump), control, DRAWN)
    with pytest.raises(MeasureError):
        loopfit.filter_values(SWEEP, pump, np.where(SWEEP > 1e8, 0, control), DRAWN)


def ac_file(path, vectors, frequency=SWEEP):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_ac_file_known_answer(tmp_path):
    pump, transfer = loopfit.filter_response(LOADED, SWEEP)
    path = ac_file(tmp_path / "filter.txt", [pump, pump * transfer])
    frequency, (first, second) = loopfit.read_ac(path, 2)
    assert np.allclose(frequency, SWEEP)
    assert np.allclose(first, pump, rtol=1e-12) and np.allclose(second, pump * transfer, rtol=1e-12)


def test_missing_cut_or_garbled_ac_file_fails(tmp_path):
    pump, transfer = loopfit.filter_response(LOADED, SWEEP)
    with pytest.raises(MeasureError, match="no such file"):
        loopfit.read_ac(tmp_path / "absent.txt", 2)
    path = ac_file(tmp_path / "filter.txt", [pump, pump * transfer])
    with pytest.raises(MeasureError):
        loopfit.read_ac(path, 4)
    lines = path.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:4])]) + "\n")
    with pytest.raises(MeasureError):
        loopfit.read_ac(cut, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:30] + [lines[30].replace("e", "x", 1)] + lines[31:]) + "\n")
    with pytest.raises(MeasureError):
        loopfit.read_ac(garbled, 2)
    shifted = ac_file(tmp_path / "shifted.txt", [pump, pump * transfer])
    data = np.loadtxt(shifted)
    data[:, 3] *= 1.1
    np.savetxt(shifted, data)
    with pytest.raises(MeasureError, match="one increasing sweep"):
        loopfit.read_ac(shifted, 2)
