from pathlib import Path

import numpy as np
import pytest

from sarild import vco
from sarild.measure import MeasureError

CASES = Path(__file__).parent / "cases"
VCTRL = np.array([0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35])


def linear_bank(centres, gain=100e6):
    """One row a code, each rising GAIN Hz/V about its centre at 0.9 V."""
    return np.array([[centre + gain * (point - 0.9) for point in VCTRL] for centre in centres])


# RANGE AND OVERLAP

def test_span_known_answer():
    table = linear_bank([3.5e9, 3.2e9, 2.9e9])
    low, high = vco.bank_span(VCTRL, table, 0.45, 1.35)
    assert low == pytest.approx(2.9e9 - 45e6)
    assert high == pytest.approx(3.5e9 + 45e6)


def test_span_ignores_points_outside_control_range():
    table = linear_bank([3.2e9])
    low, high = vco.bank_span(VCTRL, table, 0.6, 1.2)
    assert low == pytest.approx(3.17e9)
    assert high == pytest.approx(3.23e9)


def test_overlap_known_answer():
    # each code spans 90 MHz and the codes are 60 MHz apart, so 30 MHz is shared
    table = linear_bank([3.26e9, 3.2e9])
    expected = 30e6 / 3.23e9 * 100
    assert vco.overlap_min_pct(VCTRL, table, 0.45, 1.35) == pytest.approx(expected, rel=1e-6)


def test_overlap_gap_is_negative():
    table = linear_bank([3.4e9, 3.2e9])
    assert vco.overlap_min_pct(VCTRL, table, 0.45, 1.35) < 0


def test_overlap_takes_worst_pair_in_either_order():
    wide, narrow = 30e6, 70e6
    falling = linear_bank([3.3e9, 3.3e9 - wide, 3.3e9 - wide - narrow])
    rising = falling[::-1]
    first = vco.overlaps_pct(VCTRL, falling, 0.45, 1.35)
    assert first[1] < first[0]
    worst = (90e6 - narrow) / (3.3e9 - wide - narrow / 2) * 100
    assert vco.overlap_min_pct(VCTRL, falling, 0.45, 1.35) == pytest.approx(worst, rel=1e-3)
    assert vco.overlap_min_pct(VCTRL, rising, 0.45, 1.35) == pytest.approx(worst, rel=1e-3)


def test_overlap_does_not_depend_on_tuning_sense():
    table = linear_bank([3.26e9, 3.2e9])
    falling = table[:, ::-1]
    assert vco.overlap_min_pct(VCTRL, falling, 0.45, 1.35) == pytest.approx(
        vco.overlap_min_pct(VCTRL, table, 0.45, 1.35))


def test_code_steps():
    table = linear_bank([3.3e9, 3.2e9, 3.15e9])
    steps = vco.code_steps_pct(VCTRL, table, 0.9)
    assert steps[0] == pytest.approx(100e6 / 3.25e9 * 100)
    assert steps[1] == pytest.approx(50e6 / 3.175e9 * 100)


# GAIN

def test_kvco_known_answer():
    row = linear_bank([3.2e9], gain=100e6)[0]
    gain, flatness = vco.kvco(VCTRL, row)
    assert gain == pytest.approx(100e6)
    assert flatness == pytest.approx(0, abs=1e-6)


def test_kvco_catches_factor_of_two_and_sign():
    row = linear_bank([3.2e9], gain=200e6)[0]
    assert vco.kvco(VCTRL, row)[0] == pytest.approx(200e6)
    assert vco.kvco(VCTRL, row[::-1])[0] == pytest.approx(-200e6)


def test_kvco_flatness_known_answer():
    # slopes 100, 100, 120 and 80 MHz/V give a mean of 100 and a worst local slope 20% off
    points = [3.2e9]
    for slope in (100e6, 100e6, 100e6, 120e6, 80e6, 100e6):
        points.append(points[-1] + slope * 0.15)
    gain, flatness = vco.kvco(VCTRL, np.array(points))
    assert gain == pytest.approx(100e6)
    assert flatness == pytest.approx(20, rel=1e-6)


def test_kvco_flatness_worst_slope_in_either_order():
    for slopes in ((100e6, 100e6, 130e6, 90e6, 80e6, 100e6), (100e6, 100e6, 80e6, 90e6, 130e6, 100e6)):
        points = [3.2e9]
        for slope in slopes:
            points.append(points[-1] + slope * 0.15)
        assert vco.kvco(VCTRL, np.array(points))[1] == pytest.approx(30, rel=1e-6)


def test_nearest_code_and_setting():
    table = linear_bank([3.3e9, 3.19e9, 3.1e9])
    assert vco.nearest_code(VCTRL, table, 3.2e9, 0.9) == 1
    code, setting = vco.setting_for(VCTRL, table, 3.192e9, 0.45, 1.35)
    assert code == 1
    assert setting == pytest.approx(0.92)


def test_setting_out_of_reach_fails():
    table = linear_bank([3.3e9])
    with pytest.raises(MeasureError):
        vco.setting_for(VCTRL, table, 3.192e9, 0.45, 1.35)


def test_amplitude():
    time = np.linspace(0, 10e-9, 2001)
    wave = 0.4 * np.sin(2 * np.pi * 3.2e9 * time)
    assert vco.amplitude(time, wave, 5e-9) == pytest.approx(0.4, rel=1e-3)


# BAD INPUT

@pytest.mark.parametrize("table", [
    np.full((2, 7), np.nan),
    np.ones((2, 6)),
    np.ones(7),
    np.zeros((2, 7)),
])
def test_garbled_table_fails(table):
    with pytest.raises(MeasureError):
        vco.overlap_min_pct(VCTRL, table, 0.45, 1.35)


def test_unsorted_vctrl_fails():
    with pytest.raises(MeasureError):
        vco.bank_span(VCTRL[::-1], linear_bank([3.2e9]), 0.45, 1.35)


def test_missing_range_end_fails():
    with pytest.raises(MeasureError):
        vco.bank_span(VCTRL[:-1], linear_bank([3.2e9])[:, :-1], 0.45, 1.35)


def test_single_code_has_no_overlap():
    with pytest.raises(MeasureError):
        vco.overlap_min_pct(VCTRL, linear_bank([3.2e9]), 0.45, 1.35)


def test_flat_curve_has_no_kvco():
    with pytest.raises(MeasureError):
        vco.kvco(VCTRL, np.full(7, 3.2e9))


# STEADY OSCILLATION

def ring(decay, frequency=3.2e9, amplitude=0.5):
    time = np.arange(0, 16.5e-9, 1 / (50 * frequency))
    return time, amplitude * np.exp(-time / decay) * np.sin(2 * np.pi * frequency * time)


def test_oscillation_known_answer():
    time, wave = ring(decay=np.inf)
    found, swing = vco.oscillation(time, wave, 10e-9)
    assert found == pytest.approx(3.2e9, rel=1e-4)
    assert swing == pytest.approx(0.5, rel=1e-2)


def test_oscillation_bottom_of_bank():
    time, wave = ring(decay=np.inf, frequency=2.8e9)
    assert vco.oscillation(time, wave, 10e-9)[0] == pytest.approx(2.8e9, rel=1e-4)


def test_decaying_ring_fails():
    time, wave = ring(decay=20e-9)
    with pytest.raises(MeasureError):
        vco.oscillation(time, wave, 10e-9)


def test_small_oscillation_fails():
    time, wave = ring(decay=np.inf, amplitude=0.05)
    with pytest.raises(MeasureError):
        vco.oscillation(time, wave, 10e-9)


def test_too_few_cycles_fails():
    time, wave = ring(decay=np.inf)
    with pytest.raises(MeasureError):
        vco.oscillation(time, wave, 15e-9)


def test_steps_per_cycle_known_answer():
    assert vco.steps_per_cycle(3.2e9, 1 / (100 * 3.2e9)) == pytest.approx(100)
    assert vco.steps_per_cycle(3.2e9, 1 / (50 * 3.2e9)) == pytest.approx(50)


def test_steps_per_cycle_half_rate_fails():
    with pytest.raises(MeasureError):
        vco.steps_per_cycle(3.2e9, 2 / (50 * 3.2e9))


@pytest.mark.parametrize("frequency, step", [(0.0, 5e-12), (3.2e9, 0.0), (np.nan, 5e-12), (3.2e9, -5e-12)])
def test_steps_per_cycle_bad_input_fails(frequency, step):
    with pytest.raises(MeasureError):
        vco.steps_per_cycle(frequency, step)


# BENCH READ-BACK

def write_wrdata(path, time, plus, minus, current, sense=None):
    vectors = [plus, minus, current] + ([] if sense is None else [sense])
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_bench_point_known_answer(tmp_path):
    from benches import vco as bench
    time, wave = ring(decay=np.inf, frequency=3.1e9, amplitude=0.6)
    path = tmp_path / "point0.data"
    write_wrdata(path, time, 0.9 + wave / 2, 0.9 - wave / 2, np.full(time.size, -1.8e-3),
                 np.full(time.size, 0.59))
    frequency, swing, supply, sense = bench.measure_point(path)
    assert frequency == pytest.approx(3.1e9, rel=1e-4)
    assert swing == pytest.approx(0.6, rel=1e-2)
    assert supply == pytest.approx(1.8e-3)
    assert sense == pytest.approx(0.59)


def test_bench_point_swapped_outputs_keep_frequency(tmp_path):
    from benches import vco as bench
    time, wave = ring(decay=np.inf, frequency=3.1e9, amplitude=0.6)
    path = tmp_path / "point0.data"
    write_wrdata(path, time, 0.9 - wave / 2, 0.9 + wave / 2, np.full(time.size, -1.8e-3),
                 np.full(time.size, 0.59))
    assert bench.measure_point(path)[0] == pytest.approx(3.1e9, rel=1e-4)


def test_bench_point_dead_tank_fails(tmp_path):
    from benches import vco as bench
    time, wave = ring(decay=1e-9)
    path = tmp_path / "point0.data"
    write_wrdata(path, time, 0.9 + wave / 2, 0.9 - wave / 2, np.full(time.size, -1e-3),
                 np.full(time.size, 0.59))
    with pytest.raises(MeasureError):
        bench.measure_point(path)


def test_bench_point_without_sensor_fails(tmp_path):
    from benches import vco as bench
    from sarild.spice import SimulationError
    time, wave = ring(decay=np.inf)
    path = tmp_path / "point0.data"
    write_wrdata(path, time, 0.9 + wave / 2, 0.9 - wave / 2, np.full(time.size, -1e-3))
    with pytest.raises(SimulationError):
        bench.measure_point(path)


def test_bench_point_coarse_step_fails(tmp_path):
    from benches import vco as bench
    time = np.arange(0, 16.5e-9, 1 / (25 * 3.1e9))
    wave = 0.6 * np.sin(2 * np.pi * 3.1e9 * time)
    path = tmp_path / "point0.data"
    write_wrdata(path, time, 0.9 + wave / 2, 0.9 - wave / 2, np.full(time.size, -1e-3),
                 np.full(time.size, 0.59))
    with pytest.raises(MeasureError):
        bench.measure_point(path)


def test_bench_point_garbled_file_fails():
    from benches import vco as bench
    from sarild.spice import SimulationError
    with pytest.raises(SimulationError):
        bench.measure_point(CASES / "vco_garbled.data")


def test_bench_point_truncated_file_fails(tmp_path):
    from benches import vco as bench
    time, wave = ring(decay=np.inf)
    path = tmp_path / "point0.data"
    write_wrdata(path, time, 0.9 + wave / 2, 0.9 - wave / 2, np.full(time.size, -1e-3),
                 np.full(time.size, 0.59))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 3]) + "\n")
    with pytest.raises(MeasureError):
        bench.measure_point(path)


def test_bench_point_missing_file_fails(tmp_path):
    from benches import vco as bench
    from sarild.spice import SimulationError
    with pytest.raises(SimulationError):
        bench.measure_point(tmp_path / "point9.data")


def test_bench_table_raises_on_a_failed_point():
    from benches import vco as bench
    found = {(0, 0.45, 27): (3.3e9, 0.8, 3e-3, 0.5), (0, 1.35, 27): MeasureError("dead")}
    with pytest.raises(MeasureError):
        bench.table(found, [0], [0.45, 1.35], 27)


def test_bench_table_known_answer():
    from benches import vco as bench
    found = {(code, point, 27): (3e9 + code * 1e6 + point * 1e8, 0.8, 3e-3, 0.5)
             for code in (0, 1) for point in (0.45, 1.35)}
    frequency = bench.table(found, [1, 0], [0.45, 1.35], 27)
    assert frequency[0, 1] == pytest.approx(3e9 + 1e6 + 1.35e8)
    assert frequency[1, 0] == pytest.approx(3e9 + 0.45e8)


# CALIBRATED CODE AND DRIFT BUDGET

def test_codes_reaching_known_answer():
    table = linear_bank([3.3e9, 3.2e9, 3.15e9, 3.0e9])
    assert vco.codes_reaching(VCTRL, table, 3.192e9, 0.45, 1.35) == [1, 2]
    assert vco.codes_reaching(VCTRL, table, 3.6e9, 0.45, 1.35) == []


def test_reach_known_answer():
    # 100 MHz/V from 0.45 to 1.35 V, calibrated at 1.0 V
    row = linear_bank([3.2e9])[0]
    up, down = vco.reach(VCTRL, row, 1.0, 0.45, 1.35)
    assert up == pytest.approx(35e6)
    assert down == pytest.approx(55e6)


def test_reach_on_a_falling_curve():
    row = linear_bank([3.2e9])[0][::-1]
    up, down = vco.reach(VCTRL, row, 1.0, 0.45, 1.35)
    assert up == pytest.approx(55e6)
    assert down == pytest.approx(35e6)


def test_reach_outside_control_range_fails():
    row = linear_bank([3.2e9])[0]
    with pytest.raises(MeasureError):
        vco.reach(VCTRL, row, 1.4, 0.45, 1.35)
    with pytest.raises(MeasureError):
        vco.reach(VCTRL, row, np.nan, 0.45, 1.35)


def test_reach_garbled_curve_fails():
    row = linear_bank([3.2e9])[0]
    row[3] = np.nan
    with pytest.raises(MeasureError):
        vco.reach(VCTRL, row, 0.9, 0.45, 1.35)
    with pytest.raises(MeasureError):
        vco.reach(VCTRL[:-2], row[:-2], 0.9, 0.45, 1.35)


def test_drift_budget_known_answer():
    assert vco.drift_budget(35e6, 55e6) == pytest.approx(27e6)
    assert vco.drift_budget(35e6, 55e6, spread=16e6) == pytest.approx(19e6)


def test_drift_budget_takes_smaller_reach_in_either_order():
    assert vco.drift_budget(20e6, 60e6) == pytest.approx(12e6)
    assert vco.drift_budget(60e6, 20e6) == pytest.approx(12e6)


def test_drift_budget_can_be_negative():
    assert vco.drift_budget(5e6, 60e6) < 0


@pytest.mark.parametrize("up, down", [(-1e6, 30e6), (30e6, np.nan), (np.inf, 30e6)])
def test_drift_budget_bad_input_fails(up, down):
    with pytest.raises(MeasureError):
        vco.drift_budget(up, down)


def test_sensor_moved_passes_on_falling_diode():
    vco.sensor_moved(0.594, 0.466, 0.05)


@pytest.mark.parametrize("cold, hot", [(0.466, 0.594), (0.594, 0.594), (0.594, 0.560), (np.nan, 0.466)])
def test_sensor_still_or_reversed_fails(cold, hot):
    with pytest.raises(MeasureError):
        vco.sensor_moved(cold, hot, 0.05)


def test_deck_sets_code_vctrl_and_temperature_before_each_run():
    from benches import vco as bench
    runs = [(7, 0.9, 27.0), (7, 0.9, bench.COLD), (5, 1.2, bench.HOT)]
    lines = bench.deck(runs, 1.8, "drift").splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 3
    for (code, vctrl, temp), stop, start in zip(runs, trans, [0] + trans[:-1]):
        block = lines[start:stop]
        assert f"option temp={temp:g}" in block
        assert f"alter vvctrl dc={vctrl:.4f}" in block
        for bit in range(4):
            assert f"alter vband{bit} dc={((code >> bit) & 1) * 1.8}" in block
    assert "alter vband0 dc=1.8" in lines[trans[1]:trans[2]]
    assert "alter vband1 dc=0.0" in lines[trans[1]:trans[2]]


def test_deck_loads_buffer_with_the_ilfd():
    from benches import vco as bench
    text = bench.deck([(7, 0.9, 27.0)], 1.8, "band0")
    assert "Xvco_buf tp tn inj inj_dummy ib_buf aux 0 vco_buf" in text
    assert "Xilfd inj ilfd_p ilfd_n vtune ta tb td ts ib_ilfd aux 0 ilfd" in text
    assert "Xcml2cmos ilfd_p ilfd_n" in text
    assert "Coutp" not in text


# TUNING POINTS IN THE LOG

def test_curve_figures_known_answer():
    lines = vco.curve_figures(3, [(0.45, 3.1234567e9), (1.35, 3.3e9)], first=2)
    assert lines == ["tune_c03_p2_v = 0.4500", "tune_c03_p2_ghz = 3.12346",
                     "tune_c03_p3_v = 1.3500", "tune_c03_p3_ghz = 3.30000"]


@pytest.mark.parametrize("point", [(float("nan"), 3e9), (0.9, 0.0), (0.9, float("inf"))])
def test_curve_figures_bad_point_fails(point):
    with pytest.raises(MeasureError):
        vco.curve_figures(0, [point])


def test_bench_prints_every_measured_point_once(capsys):
    from benches import vco as bench
    found = {(0, 0.45, 27): (3.3e9, 0.8, 3e-3, 0.5), (0, 1.35, 27): MeasureError("dead"),
             (1, 0.45, 27): (3.2e9, 0.8, 3e-3, 0.5), (0, 0.9, 27): (3.35e9, 0.8, 3e-3, 0.5)}
    printed = {}
    bench.print_curves(found, [(0, 0.45, 27), (0, 1.35, 27), (1, 0.45, 27)], printed)
    bench.print_curves(found, [(0, 0.9, 27)], printed)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["tune_c00_p0_v = 0.4500", "tune_c00_p0_ghz = 3.30000",
                     "tune_c01_p0_v = 0.4500", "tune_c01_p0_ghz = 3.20000",
                     "tune_c00_p1_v = 0.9000", "tune_c00_p1_ghz = 3.35000"]
    assert printed == {0: 2, 1: 1}


# STEP RESPONSE

def step_edges(share=0.1, tau=40e-9, gain=115e6, volts=0.05, drift=0.3e6 / 200e-9, step_at=20e-9):
    """Rising edges of a held and a stepped VCO at 3.2 GHz that both drift by DRIFT Hz/s."""
    time = np.arange(0, 260e-9, 1e-12)
    base = 3.2e9 * time + drift * time ** 2 / 2
    after = np.clip(time - step_at, 0, None)
    extra = gain * volts * (after - share * tau * -np.expm1(-after / tau))
    edges = []
    for cycles in (base, base + extra):
        count = np.arange(np.ceil(cycles[0]), np.floor(cycles[-1]))
        edges.append(np.interp(count, cycles, time))
    return edges


def test_step_gains_known_answer():
    held, stepped = step_edges()
    times, gained, gains = vco.step_gains(stepped, held, 20e-9, 0.05, 200e-9, 10e-9)
    assert gains.size == 20
    first = 115e6 * (1 - 0.1 * 40e-9 / 10e-9 * (1 - np.exp(-10 / 40)))
    assert gains[0] == pytest.approx(first, rel=2e-3)
    assert gains[-1] == pytest.approx(115e6 * (1 - 0.1 * np.exp(-195 / 40)), rel=2e-3)


def test_lag_fit_recovers_gain_share_and_time_constant():
    held, stepped = step_edges(share=0.08, tau=30e-9)
    times, gained, _ = vco.step_gains(stepped, held, 20e-9, 0.05, 200e-9, 10e-9)
    gain, share, tau, residual = vco.lag_fit(times - 20e-9, gained, 0.05)
    assert gain == pytest.approx(115e6, rel=5e-3)
    assert share == pytest.approx(0.08, abs=5e-3)
    assert tau == pytest.approx(30e-9, rel=0.1)
    assert residual < 2e-3


def test_copies_that_part_before_the_step_fail():
    held, stepped = step_edges()
    with pytest.raises(MeasureError, match="part by"):
        vco.step_gains(stepped * (1 + 1e-4), held, 20e-9, 0.05, 200e-9, 10e-9)


def test_step_beyond_the_edges_fails():
    held, stepped = step_edges()
    with pytest.raises(MeasureError, match="do not cover"):
        vco.step_gains(stepped, held[held < 150e-9], 20e-9, 0.05, 200e-9, 10e-9)


# SETTLED START

def test_settled_start_holds_every_tap_and_gate():
    from benches import vco as bench
    lines = bench.settled_start("xchip.xvco", control=("xchip.vctrl", "xchip.pump"))
    assert sum(line.startswith("shold_") for line in lines) == 4
    assert sum(line.startswith("bservo_") for line in lines) == 9
    assert "bservo_xchip_xvco3n 0 xchip.xvco.vg3n i=v(settle_xchip_xvco)*(v(xchip.xvco.tap3)" \
        "-v(mean_xchip_xvco3n))*1m" in lines
    assert "bservo_xchip_xvcocontrol 0 xchip.vctrl i=v(settle_xchip_xvco)*(v(xchip.pump)" \
        "-v(mean_xchip_xvcocontrol))*1m" in lines
    assert not any(line.startswith("bservo_") for line in bench.settled_start("xvco") if "control" in line)


def test_vco_without_the_tap_nodes_fails():
    from benches import vco as bench
    text = (Path(__file__).resolve().parent.parent / "spice" / "vco.spice").read_text()
    bench.varactor_nodes(text)
    with pytest.raises(MeasureError, match="tap3"):
        bench.varactor_nodes(text.replace("tap3", "bias3"))
    with pytest.raises(MeasureError, match="no vco subcircuit"):
        bench.varactor_nodes(text.replace(".subckt vco ", ".subckt other "))
