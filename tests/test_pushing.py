import numpy as np
import pytest

from benches import vco as bench
from sarild.measure import MeasureError
from sarild.spice import SimulationError

SUPPLIES = (1.77, 1.83)
TARGET = 3.192e9
POINTS = np.array([0.45, 0.6, 0.75, 0.9, 1.05, 1.2, 1.35])


def write_run(path, frequency, decay=np.inf, step=None, stop=10e-9):
    step = step or 1 / (60 * frequency)
    time = np.arange(0, stop, step)
    wave = 0.6 * np.exp(-time / decay) * np.sin(2 * np.pi * frequency * time)
    plus, minus = 0.9 + wave / 2, 0.9 - wave / 2
    np.savetxt(path, np.column_stack([time, plus, time, minus]))
    return path


def runs(folder, low, high, **changes):
    return [write_run(folder / "push_0.data", low), write_run(folder / "push_1.data", high, **changes)]


# KNOWN ANSWERS

def test_pushing_known_answer(tmp_path):
    found, slope = bench.pushing(runs(tmp_path, 3.1914e9, 3.1926e9), SUPPLIES, TARGET)
    assert found[0] == pytest.approx(3.1914e9, rel=1e-6)
    assert slope == pytest.approx(1.2e6 / 0.06, rel=1e-2)


def test_pushing_keeps_its_sign(tmp_path):
    _, slope = bench.pushing(runs(tmp_path, 3.192e9, 3.1905e9), SUPPLIES, TARGET)
    assert slope == pytest.approx(-1.5e6 / 0.06, rel=1e-2)


def test_supplies_straddle_the_corner():
    low, high = bench.push_supplies(1.71)
    assert (low, high) == (1.68, 1.74)


def test_deck_moves_every_supply_before_each_run():
    lines = bench.push_deck(1.8, 6, 0.7722, 27, bench.push_supplies(1.8), "push").splitlines()
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(trans) == 2
    for supply, stop, start in zip((1.77, 1.83), trans, [0] + trans[:-1]):
        block = lines[start:stop]
        assert f"alter vvdd dc={supply:.4f}" in block
        assert f"alter vaux dc={supply:.4f}" in block
        assert "alter vvctrl dc=0.7722" in block
        assert f"alter vband1 dc={supply:.4f}" in block
        assert "alter vband0 dc=0.0000" in block
        assert f"alter vdac3 dc={supply:.4f}" in block
        assert "option temp=27" in block
    assert sum(line.startswith("shold_xvco") for line in lines) == 4


def test_aim_run_holds_the_corner_supply():
    lines = bench.push_deck(1.71, 6, 0.8, -40, [1.71], "aim").splitlines()
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert "alter vvdd dc=1.7100" in lines
    assert "wrdata aim_0.data v(tp) v(tn)" in lines


def test_settled_lock_known_answer():
    curve = 3.1e9 + 100e6 * (POINTS - 0.45)
    # the short runs read 3.192 GHz at 0.87 V, the settled VCO 12 MHz lower
    lock = bench.settled_lock(POINTS, curve, 0.87, 3.180e9, TARGET, 0.45, 1.35)
    assert lock == pytest.approx(0.99)


def test_settled_lock_follows_the_curve_shape():
    curve = np.array([3.10, 3.13, 3.16, 3.18, 3.20, 3.21, 3.22]) * 1e9
    lock = bench.settled_lock(POINTS, curve, 0.825, 3.16e9, TARGET, 0.45, 1.35)
    assert lock == pytest.approx(1.08)


def test_preset_band_of_a_crossing():
    assert bench.preset_band("ss_cold_low") == 6


# CASES THAT MUST FAIL

def test_dead_tank_at_one_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="push_1"):
        bench.pushing(runs(tmp_path, 3.192e9, 3.193e9, decay=1e-9), SUPPLIES, TARGET)


def test_coarse_step_fails(tmp_path):
    with pytest.raises(MeasureError, match="steps a cycle"):
        bench.pushing(runs(tmp_path, 3.192e9, 3.193e9, step=1 / (25 * 3.193e9)), SUPPLIES, TARGET)


def test_run_that_stops_early_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.pushing(runs(tmp_path, 3.192e9, 3.193e9, stop=7e-9), SUPPLIES, TARGET)


def test_missing_run_fails(tmp_path):
    paths = [write_run(tmp_path / "push_0.data", 3.192e9), tmp_path / "push_1.data"]
    with pytest.raises(SimulationError):
        bench.pushing(paths, SUPPLIES, TARGET)


def test_garbled_run_fails(tmp_path):
    paths = runs(tmp_path, 3.192e9, 3.193e9)
    paths[1].write_text("0 0.9 0 0.9\nnan nan\n")
    with pytest.raises(SimulationError):
        bench.pushing(paths, SUPPLIES, TARGET)


def test_supplies_that_do_not_rise_fail(tmp_path):
    with pytest.raises(MeasureError):
        bench.pushing(runs(tmp_path, 3.192e9, 3.193e9), (1.8, 1.8), TARGET)


def test_runs_away_from_the_target_fail(tmp_path):
    with pytest.raises(MeasureError, match="more than 5 MHz"):
        bench.pushing(runs(tmp_path, 3.180e9, 3.181e9), SUPPLIES, TARGET)


def test_settled_vco_out_of_reach_fails():
    curve = 3.1e9 + 100e6 * (POINTS - 0.45)
    with pytest.raises(MeasureError, match="does not reach"):
        bench.settled_lock(POINTS, curve, 0.87, 3.05e9, TARGET, 0.45, 1.35)


def test_settled_lock_outside_the_control_range_fails():
    curve = 3.1e9 + 100e6 * (POINTS - 0.45)
    with pytest.raises(MeasureError, match="outside"):
        bench.settled_lock(POINTS, curve, 0.87, 3.15e9, TARGET, 0.45, 1.2)


@pytest.mark.parametrize("curve", [
    3.3e9 - 100e6 * (POINTS - 0.45),
    np.full(POINTS.size, np.nan),
    np.ones(POINTS.size - 1),
])
def test_garbled_curve_fails(curve):
    with pytest.raises(MeasureError):
        bench.settled_lock(POINTS, curve, 0.87, 3.18e9, TARGET, 0.45, 1.35)


def test_corner_without_preset_band_fails():
    with pytest.raises(MeasureError, match="nowhere"):
        bench.preset_band("nowhere")


def test_single_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="two supplies"):
        bench.pushing(runs(tmp_path, 3.192e9, 3.193e9)[:1], SUPPLIES, TARGET)
