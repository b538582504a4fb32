from dataclasses import replace

import numpy as np
import pytest

from sarild.model import LoopFit, lock_point, sampled_loop, sampled_step, step_response

PLAN = LoopFit(kvco=100e6, icp_up=100e-6, icp_dn=100e-6, i_offset=12.5e-6, r1=20e3, c1=100e-12,
               c2=2.2e-12, r3=10e3, c3=0.75e-12, ratio=31.92, delay=300e-12)


# TIME-DOMAIN LOOP
def test_no_pump_current_keeps_the_error():
    dead = replace(PLAN, icp_up=0.0, icp_dn=0.0, i_offset=0.0)
    errors = step_response(dead, 0.3e-9, 20)
    assert errors[0] == 0.3e-9
    assert np.allclose(errors, 0.3e-9, atol=1e-15, rtol=0)


def test_lock_point_is_offset_charge_plus_reset():
    assert lock_point(PLAN) == pytest.approx(12.5e-6 / 100e-6 * 10e-9)
    uneven = replace(PLAN, icp_dn=110e-6)
    expected = 12.5e-6 / 100e-6 * 10e-9 + 10e-6 / 100e-6 * 200e-12
    assert lock_point(uneven) == pytest.approx(expected)
    errors = step_response(uneven, expected, 1000)
    assert np.mean(errors[-50:]) == pytest.approx(expected, abs=1e-12)
    assert np.mean(errors[-50:]) - lock_point(PLAN) > 15e-12


def test_source_offset_locks_on_the_down_side():
    source = replace(PLAN, i_offset=-12.5e-6, icp_dn=125e-6)
    assert lock_point(source) == pytest.approx(-12.5e-6 * 10e-9 / 125e-6 + 25e-6 * 200e-12 / 125e-6)
    with pytest.raises(ValueError):
        lock_point(replace(PLAN, icp_up=0.0))


def test_step_decays_as_the_sampled_linear_loop():
    point = lock_point(PLAN)
    errors = step_response(PLAN, point + 0.5e-9, 300) - step_response(PLAN, point, 300)
    linear = sampled_step(PLAN, 0.5e-9, 300)
    assert np.max(np.abs(errors - linear)) < 2e-12

    # time to 1/e against the loop's own closed-loop poles
    poles = np.linalg.eigvals(sampled_loop(PLAN))
    assert np.all(np.abs(poles) < 1)
    crossing = np.argmax(errors < 0.5e-9 / np.e)
    assert abs(crossing - np.argmax(linear < 0.5e-9 / np.e)) <= 1
    slower = replace(PLAN, icp_up=50e-6, icp_dn=50e-6, i_offset=6.25e-6)
    halved = step_response(slower, point + 0.5e-9, 300) - step_response(slower, point, 300)
    assert np.argmax(halved < 0.5e-9 / np.e) > crossing * 1.3


def test_kvco_sign_flip_diverges():
    point = lock_point(PLAN)
    flipped = replace(PLAN, kvco=-PLAN.kvco)
    errors = step_response(flipped, point + 0.5e-9, 60) - point
    assert errors[-1] > 5e-9
    assert np.all(np.diff(errors) > 0)
    assert abs(step_response(PLAN, point + 0.5e-9, 60)[-1] - point) < 0.1e-9


def test_garbled_fit_fails():
    with pytest.raises(ValueError):
        step_response(PLAN, 0.5e-9, 0)
    with pytest.raises(ValueError):
        replace(PLAN, c1=float("nan"))
    with pytest.raises(ValueError):
        replace(PLAN, r1=-20e3)


# BENCH MEASUREMENTS
def test_filter_fit_recovers_a_known_network():
    from benches.model import filter_response, fit_filter

    frequency = np.logspace(3, 9, 61)
    values = (18e3, 90e-12, 2.5e-12, 11e3, 1.3e-12)
    z_in, transfer = filter_response(*values, 2 * np.pi * frequency)
    fitted = fit_filter(frequency, z_in, z_in * transfer)
    assert np.allclose(fitted, values, rtol=0.01)
    with pytest.raises(ValueError):
        fit_filter(frequency, np.full(61, np.nan), z_in)


def test_phase_steps_of_a_kicked_sine():
    from benches.model import phase_steps

    period = 1 / 3.2e9
    time = np.arange(0, 40e-9, period / 200)
    starts = np.array([5e-9, 12.3e-9, 20.1e-9, 27.9e-9])
    jumps = np.array([0.02, -0.01, 0.005, -0.03])
    phase = 2 * np.pi * time / period
    for start, jump in zip(starts, jumps):
        phase += jump * (time > start)
    found_phase, found_step = phase_steps(time, np.sin(phase), starts, 20e-12)
    assert np.allclose(found_step, jumps, atol=1e-4)
    earlier = np.concatenate(([0.0], np.cumsum(jumps)[:-1]))
    expected = np.mod(2 * np.pi * (starts + 10e-12) / period + earlier, 2 * np.pi)
    assert np.allclose(found_phase, expected, atol=0.01)


def test_slew_and_operating_point():
    from benches.model import operating_point, slew_at_crossings

    time = np.linspace(0, 10e-9, 20001)
    assert slew_at_crossings(time, 0.4 * np.sin(2 * np.pi * 1e9 * time), 0.0) == pytest.approx(
        2 * np.pi * 1e9 * 0.4, rel=1e-3)
    vctrl = np.array([0.45, 0.6, 0.9, 1.2, 1.35])
    frequency = 3.1e9 + 100e6 * vctrl + 20e6 * vctrl ** 2
    at, gain = operating_point(vctrl, frequency, 3.2e9)
    assert np.interp(at, vctrl, frequency) == pytest.approx(3.2e9, rel=1e-6)
    assert gain == pytest.approx(100e6 + 40e6 * at, rel=0.03)
    with pytest.raises(ValueError):
        operating_point(vctrl, frequency[::-1], 3.2e9)


def test_drive_level_of_a_known_swing():
    from benches.model import drive_level

    time = np.linspace(0, 16e-9, 8001)
    difference = 1.0 * np.sin(2 * np.pi * 3.2e9 * time)
    total = 2 * 0.62 + 0.01 * np.sin(2 * np.pi * 6.4e9 * time)
    amplitude, common = drive_level(time, difference, total, 8e-9)
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert common == pytest.approx(0.62, abs=1e-3)
    with pytest.raises(ValueError):
        drive_level(time[:100], difference[:100], total[:100], 8e-9)
    with pytest.raises(ValueError):
        drive_level(time, np.where(time > 12e-9, np.nan, difference), total, 8e-9)


def test_divided_output_reads_as_locked():
    from benches.model import counts_locked, read_output

    for f_in in (3.192e9, 3.30e9, 3.10e9):
        time = np.arange(0, 40e-9, 1 / (50 * f_in))
        halved = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * f_in / 2 * time + 0.3))
        f_out = read_output(time, halved, 0.9, f_in, 30)
        assert f_out == pytest.approx(f_in / 2, rel=1e-3)
        assert counts_locked(f_out, f_in)
        fast = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * 1.005 * f_in / 2 * time))
        assert not counts_locked(read_output(time, fast, 0.9, f_in, 30), f_in)
        full = 0.9 + 0.9 * np.sign(np.sin(2 * np.pi * f_in * time))
        assert not counts_locked(read_output(time, full, 0.9, f_in, 30), f_in)
        stopped = np.where(time > 20e-9, 0.0, halved)
        assert read_output(time, stopped, 0.9, f_in, 30) is None
        assert not counts_locked(None, f_in)
    with pytest.raises(ValueError):
        read_output(time, np.full(time.size, np.nan), 0.9, f_in, 30)


TT_FREE = np.array([1536.9, 1543.2, 1555.5, 1573.5, 1592.8, 1610.5, 1626.7, 1641.6, 1655.8, 1669.5,
                    1682.9, 1696.3, 1709.8, 1723.4, 1737.0, 1750.4]) * 1e6


def test_code_margins_from_counted_codes():
    from benches.model import code_margins

    # at 3.192 GHz code 10 counts locked 173.8 MHz below its free run and code 11 not at 200.6 MHz,
    # code 0 counts locked 118.2 MHz above it, and code 5 counts locked 121 MHz below and
    # 79 MHz above at the rows' limits
    observations = [(5, 3.10e9, True), (5, 3.30e9, True), (0, 3.192e9, True), (5, 3.192e9, True),
                    (10, 3.192e9, True), (11, 3.192e9, False)]
    below, above = code_margins(TT_FREE, observations)
    assert below == pytest.approx((173.8e6 + 200.6e6) / 2)
    assert above == pytest.approx(118.2e6)
    assert code_margins(TT_FREE, observations[::-1]) == (below, above)

    # a failing row limit bounds the preset's own side from above
    failing = [(5, 3.10e9, False), (5, 3.30e9, True), (5, 3.192e9, True)]
    assert code_margins(TT_FREE, failing)[0] == pytest.approx((29e6 + 121e6) / 2)
    assert code_margins(TT_FREE, failing)[1] == pytest.approx(79e6)


def test_code_margins_out_of_order_fail():
    from benches.model import code_margins

    with pytest.raises(ValueError):
        code_margins(TT_FREE, [(11, 3.192e9, False), (12, 3.192e9, True)])
    with pytest.raises(ValueError):
        code_margins(TT_FREE, [(5, 3.10e9, False), (5, 3.05e9, True)])


def test_count_deck_sets_each_probe():
    from benches.model import count_deck

    deck = count_deck(1.8, [(5, 3.10e9), (11, 3.192e9)], (0.5, 0.5, 120.0))
    assert deck.count("\ntran ") == 2
    assert "alter @VSP[sin] = [ 0.5000 0.5000 3.1e+09 ]" in deck
    assert "alter @VSN[sin] = [ 0.5000 -0.5000 3.192e+09 ]" in deck
    assert "alter VC3 dc=1.8" in deck and "count01.txt" in deck
    longer = count_deck(1.8, [(5, 3.10e9)], (0.5, 0.5, 120.0), 60e-9, 50)
    assert "tran 6.452e-12 9.355e-08 0 6.452e-12" in longer


def test_gaps_narrow_each_side():
    from benches.model import gaps

    assert gaps(TT_FREE, {0: True, 5: True, 11: False, 12: False}) == [8]
    assert gaps(TT_FREE, {12: False, 11: False, 5: True, 0: True}) == [8]
    assert gaps(TT_FREE, {5: True, 6: False, 4: False}) == []
    assert gaps(TT_FREE, {3: False, 6: True, 7: True, 12: False}) == [5, 10]
    assert gaps(TT_FREE, {0: True, 5: True, 9: True, 10: True}) == [11]
    assert gaps(TT_FREE, {15: True, 4: True}) == [3]
    dead = TT_FREE.copy()
    dead[9] = np.nan
    assert gaps(dead, {7: True, 11: False}) == [6, 10]
    assert gaps(dead, {8: True, 0: True}) == [10]
    assert gaps(TT_FREE, {4: False, 9: False}) == []


def test_window_guess_and_plant_table():
    from benches.model import ilfd_plant_table, window_guess

    assert window_guess(TT_FREE, 3.192e9, 214e6, 118.3e6) == (0, 11)
    assert window_guess(TT_FREE, 3.35e9, 100e6, 20e6) == (9, 13)
    with pytest.raises(ValueError):
        window_guess(TT_FREE, 2.5e9, 100e6, 100e6)

    free = TT_FREE.copy()
    free[:2] = np.nan
    outputs, lows, highs = ilfd_plant_table(free, 200e6, 100e6, dead_locks=False)
    assert outputs[:2] == [1.0, 1.0] and lows[:2] == [1.0, 1.0] and highs[:2] == [1.0, 1.0]
    assert lows[5] == pytest.approx(2 * 1610.5e6 - 200e6)
    assert highs[5] == pytest.approx(2 * 1610.5e6 + 100e6)
    outputs, lows, highs = ilfd_plant_table(free, 200e6, 100e6, dead_locks=True)
    assert outputs[0] == 1.0
    assert lows[0] == lows[1] == lows[2] and highs[0] == highs[2]
    with pytest.raises(ValueError):
        ilfd_plant_table(np.full(16, np.nan), 200e6, 100e6, dead_locks=True)
    with pytest.raises(ValueError):
        ilfd_plant_table(TT_FREE, -200e6, 100e6, dead_locks=False)


def test_vco_noise_deck_takes_its_reference_from_the_bias_block(monkeypatch, tmp_path):
    import benches.model as bench

    decks = []
    monkeypatch.setattr(bench, "folder_for", lambda name: tmp_path)
    monkeypatch.setattr(bench, "run", lambda deck, name, folder: decks.append(deck))
    monkeypatch.setattr(bench, "read_wrdata", lambda path, count: (np.logspace(3, 10, 36), (np.ones(36),)))
    bench.vco_noise_run(1.8, 6, 0.9, [1.2, 0.6], [0.6, 1.2])
    lines = decks[0].splitlines()
    assert any(line.startswith("Xbias ") for line in lines)
    assert any(line.startswith("Xvco ") and " ib_vco " in line for line in lines)
    assert not any(line[:1].upper() == "I" for line in lines)
    assert "Xload_ib_vco" not in decks[0] and "Xload_ib_cp" in decks[0]
