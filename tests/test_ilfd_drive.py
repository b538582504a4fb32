import os

import pytest

from benches import ilfd
from benches.ilfd import seed
from benches.ilfd_drive import (bisect_vctrl, cells_text, corner_entry, delayed, header_text, probed,
                                tuning_guess)
from sarild.measure import MeasureError
from sarild.spice import SimulationError

EDGE_HZ = 3.1013e9


def vco_at(vctrl):
    return 3.05e9 + 120e6 * vctrl


def probe_with(edge_hz, calls=None):
    def probe(vctrl):
        if calls is not None:
            calls.append(vctrl)
        f_vco = vco_at(vctrl)
        return f_vco >= edge_hz, f_vco
    return probe


# VCTRL SEARCH
def test_bisection_finds_the_edge_to_the_resolution():
    edge, vctrl, outside, beyond = bisect_vctrl(probe_with(EDGE_HZ), 1.183, 0.0, 5e6)
    assert not beyond
    assert outside < EDGE_HZ <= edge
    assert edge - outside <= 5e6
    assert vco_at(vctrl) == pytest.approx(edge)


def test_edge_past_the_far_end_is_flagged():
    edge, vctrl, _, beyond = bisect_vctrl(probe_with(3.0e9), 1.183, 0.2, 5e6)
    assert beyond
    assert vctrl == 0.2 and edge == pytest.approx(vco_at(0.2))


def test_inside_that_does_not_lock_fails():
    with pytest.raises(MeasureError):
        bisect_vctrl(probe_with(3.3e9), 1.183, 0.0, 5e6)


def test_vco_that_does_not_slow_down_fails():
    with pytest.raises(MeasureError):
        bisect_vctrl(lambda vctrl: (vctrl > 0.5, 3.1e9), 1.0, 0.0, 5e6)


def test_frequency_out_of_its_bracket_fails():
    def probe(vctrl):
        f_vco = vco_at(vctrl) if vctrl in (1.0, 0.0) else 3.3e9
        return f_vco >= EDGE_HZ, f_vco
    with pytest.raises(MeasureError):
        bisect_vctrl(probe, 1.0, 0.0, 5e6)


def test_bisection_stops_after_its_steps():
    calls = []
    with pytest.raises(MeasureError):
        bisect_vctrl(probe_with(EDGE_HZ, calls), 1.183, 0.0, 1.0, steps=3)
    assert len(calls) == 5


# TUNING RUNS
def test_tuning_guess_interpolates():
    assert tuning_guess([0.0, 0.5, 1.0], [3.10e9, 3.15e9, 3.21e9], 3.18e9) == pytest.approx(0.75)


def test_tuning_guess_clips_to_the_runs():
    assert tuning_guess([0.0, 0.5, 1.0], [3.10e9, 3.15e9, 3.21e9], 3.05e9) == 0.0


def test_tuning_that_falls_with_vctrl_fails():
    with pytest.raises(MeasureError):
        tuning_guess([0.0, 0.5, 1.0], [3.20e9, 3.15e9, 3.10e9], 3.15e9)


def test_tuning_with_a_missing_point_fails():
    with pytest.raises(MeasureError):
        tuning_guess([0.0, 0.5], [3.10e9, float("nan")], 3.12e9)


# SEED
def test_seed_is_delayed_and_keeps_its_charge():
    line = seed(3.192e9, 1)
    moved = delayed(line, 20e-9)
    before, after = line.split(), moved.split()
    assert before[:5] == after[:5] and before[6:] == after[6:]
    assert float(after[5]) == pytest.approx(float(before[5]) + 20e-9)


def test_delay_of_a_source_without_a_pulse_fails():
    with pytest.raises(MeasureError):
        delayed("ISEED tb ta dc 0", 20e-9)


# CORNER FILES
def test_header_from_a_missing_kit_fails(tmp_path):
    with pytest.raises(SimulationError):
        header_text(corner_entry("ss_hot"), tmp_path)


def test_ss_hot_header_takes_high_passives():
    text = header_text(corner_entry("ss_hot"), os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert "parameters_fet_ss.spice" in text and "rescap/res_high__cap_high__lin.spice" in text
    assert ".temp 125" in text and ".param vdd=1.71" in text


def test_unknown_corner_fails():
    with pytest.raises(MeasureError):
        corner_entry("nokit_corner")


def test_half_passive_corner_fails():
    with pytest.raises(MeasureError):
        header_text({"name": "odd", "process": "ss", "vdd": 1.8, "temp": 27, "res": "high"}, "/opt/pdk")


def test_cells_of_a_missing_bench_fail():
    with pytest.raises(MeasureError):
        cells_text("nosuch")


# VECTORS
def test_vco_tank_takes_the_sine_column():
    columns = probed().split()
    assert columns[1] == "v(inp)-v(inn)" and len(columns) == len(ilfd.PROBED.split())


def test_probes_without_the_sine_column_fail(monkeypatch):
    monkeypatch.setattr(ilfd, "PROBED", "v(ta)-v(tb) v(odcc)")
    with pytest.raises(MeasureError):
        probed()
