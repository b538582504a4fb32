import numpy as np
import pytest

from sarild import lock, mash


# A short ngspice-style value-change dump, written here rather than kept as a waveform file.
EDGES_VCD = """\
$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! clk $end
$var wire 1 " b1 $end
$var wire 1 # b0 $end
$enddefinitions $end
$dumpvars
0!
0"
1#
$end
#1000000
x!
#1010000
1!
1"
#6000000
0!
#11000000
1!
0#
#16000000
0!
"""


@pytest.fixture
def edges_vcd(tmp_path):
    path = tmp_path / "edges.vcd"
    path.write_text(EDGES_VCD)
    return path

PERIOD = 10e-9
FRAC = mash.fraction_word(0.96)
N = 15 + FRAC / mash.MODULUS
VCO_PERIOD = PERIOD / N


def synthetic_loop(cycles=400, settle=60e-12, tau=20.0, static=0.0, drift=0.0):
    """Edges of an ideal loop: the MASH phase plus a decaying error."""
    offsets = mash.offsets(FRAC, cycles)
    phase = mash.quantisation_phase(offsets[:cycles - 1], FRAC, VCO_PERIOD)
    k = np.arange(cycles)
    error = settle * np.exp(-k / tau) + static + drift * k
    refs = 1e-9 + PERIOD * np.arange(cycles + 5)
    divs = refs[2:cycles + 2] + phase - phase.mean() + error
    return refs, divs, offsets, error


# PHASE ERRORS
def test_known_phase_error():
    refs = 1e-9 + PERIOD * np.arange(20)
    times, errors = lock.phase_errors(refs, refs[3:15] + 130e-12, PERIOD)
    assert np.allclose(errors, 130e-12, rtol=0, atol=1e-15)
    assert np.allclose(times, refs[3:15], rtol=0, atol=1e-15)


def test_early_divider_reads_negative():
    refs = 1e-9 + PERIOD * np.arange(20)
    _, errors = lock.phase_errors(refs, refs[3:15] - 70e-12, PERIOD)
    assert np.allclose(errors, -70e-12, rtol=0, atol=1e-15)


def test_swapped_inputs_flip_the_sign():
    refs = 1e-9 + PERIOD * np.arange(20)
    divs = refs + 200e-12
    _, forward = lock.phase_errors(refs, divs[2:12], PERIOD)
    _, swapped = lock.phase_errors(divs, refs[2:12], PERIOD)
    assert np.allclose(forward, -swapped, rtol=0, atol=1e-15)
    assert np.allclose(forward, 200e-12, rtol=0, atol=1e-15)


def test_cycle_slip_fails():
    refs = 1e-9 + PERIOD * np.arange(20)
    divs = np.delete(refs[2:15], 5) + 10e-12
    with pytest.raises(lock.LockError):
        lock.phase_errors(refs, divs, PERIOD)


def test_far_edge_fails():
    refs = 1e-9 + PERIOD * np.arange(20)
    divs = refs[2:15] + 10e-12
    divs[4] += 0.5 * PERIOD
    with pytest.raises(lock.LockError):
        lock.phase_errors(refs, divs, PERIOD)


@pytest.mark.parametrize("bad", [[], [1e-9], [2e-9, 1e-9, 3e-9], [1e-9, np.nan, 3e-9]])
def test_garbled_edges_fail(bad):
    refs = 1e-9 + PERIOD * np.arange(20)
    with pytest.raises(lock.LockError):
        lock.phase_errors(refs, bad, PERIOD)
    with pytest.raises(lock.LockError):
        lock.phase_errors(bad, refs, PERIOD)


# MASH CORRECTION AND LOCK
def test_correction_recovers_the_loop_error():
    refs, divs, offsets, error = synthetic_loop()
    _, raw = lock.phase_errors(refs, divs, PERIOD)
    corrected = lock.corrected_errors(raw, offsets, FRAC, VCO_PERIOD)
    assert np.abs(raw[-50:]).max() > 200e-12
    assert np.allclose(corrected, error, rtol=0, atol=1e-15)
    assert lock.is_locked(corrected)


def test_wrong_sign_correction_reads_unlocked():
    refs, divs, offsets, _ = synthetic_loop()
    _, raw = lock.phase_errors(refs, divs, PERIOD)
    assert not lock.is_locked(lock.corrected_errors(-raw, offsets, FRAC, VCO_PERIOD))


def test_misaligned_correction_reads_unlocked():
    refs, divs, offsets, _ = synthetic_loop()
    _, raw = lock.phase_errors(refs, divs, PERIOD)
    assert not lock.is_locked(lock.corrected_errors(raw, offsets[1:], FRAC, VCO_PERIOD))


def test_static_offset_beyond_limit_reads_unlocked():
    assert not lock.is_locked(np.full(100, 25e-12))
    assert lock.is_locked(np.full(100, 15e-12))


def test_static_offset_taken_out():
    settled = 1.25e-9 + 5e-12 * np.sin(np.arange(100))
    assert not lock.is_locked(settled)
    assert lock.is_locked(settled, about=1.25e-9)
    assert not lock.is_locked(settled, about=1.2e-9)
    times = 1e-8 * np.arange(100)
    assert lock.settle_time(times, settled, about=1.25e-9) == pytest.approx(times[0])


def test_drift_reads_unlocked():
    # stays inside 20 ps but drifts 25 ps over the window
    drifting = -12.5e-12 + 0.5e-12 * np.arange(50)
    assert np.abs(drifting).max() <= 20e-12
    assert not lock.is_locked(drifting)
    assert lock.is_locked(drifting / 2)


def test_too_few_errors_fail():
    with pytest.raises(lock.LockError):
        lock.is_locked(np.zeros(49))
    with pytest.raises(lock.LockError):
        lock.is_locked(np.full(60, np.nan))


def test_settle_time_known_answer():
    times = 1e-8 * np.arange(200)
    errors = 100e-12 * np.exp(-np.arange(200) / 10.0)
    # 100 exp(-k/10) <= 20 from k = 17 on
    assert lock.settle_time(times, errors) == pytest.approx(times[17])
    assert lock.settle_time(times, -errors) == pytest.approx(times[17])


def test_settle_time_takes_the_last_excursion():
    times = 1e-8 * np.arange(100)
    errors = np.zeros(100)
    errors[[10, 40]] = [30e-12, -30e-12]
    assert lock.settle_time(times, errors) == pytest.approx(times[41])
    errors[[10, 40]] = [-30e-12, 30e-12]
    assert lock.settle_time(times, errors) == pytest.approx(times[41])


def test_unsettled_end_fails():
    with pytest.raises(lock.LockError):
        lock.settle_time(np.arange(10.0), np.r_[np.zeros(9), 1.0])


# VCD
def test_vcd_known_edges_and_bus(edges_vcd):
    changes = lock.read_vcd(edges_vcd)
    # the 0-x-1 edge at 1 ns counts once, at the defined 1
    assert np.allclose(lock.rising_edges(changes, "clk"), [1.01e-9, 11e-9], rtol=0, atol=1e-15)
    assert list(lock.bus_value(changes, ["b1", "b0"], np.array([0.5e-9, 5e-9, 12e-9]))) == [1, 3, 2]


def test_vcd_missing_or_garbled_fails(tmp_path, edges_vcd):
    with pytest.raises(lock.LockError):
        lock.read_vcd(tmp_path / "none.vcd")
    text = edges_vcd.read_text()
    for bad in (text.replace("#6000000", "#6e6"), text.replace("0!\n#11000000", "0?\n#11000000"),
                text.replace("$timescale 1 fs $end", ""), text.split("$dumpvars")[0]):
        path = tmp_path / "bad.vcd"
        path.write_text(bad)
        with pytest.raises(lock.LockError):
            lock.read_vcd(path)


def test_vcd_unknown_signal_fails(edges_vcd):
    changes = lock.read_vcd(edges_vcd)
    with pytest.raises(lock.LockError):
        lock.rising_edges(changes, "div")
    with pytest.raises(lock.LockError):
        lock.bus_value(changes, ["b1", "b2"], np.array([5e-9]))


# SETTLING AGAINST THE PREDICTED LOCK POINT
PREDICTED = 2.1e-9
STEP = 0.5e-9


def settling(cycles=250, tau=25.0, end=PREDICTED):
    k = np.arange(cycles)
    return end + (PREDICTED + STEP - end) * np.exp(-k / tau)


def test_settling_to_the_prediction_locks():
    judged = lock.settle_judgement(settling(), PREDICTED, STEP)
    assert judged["locked"]
    assert judged["measured"] == pytest.approx(PREDICTED, abs=1e-13)
    assert judged["start"] == pytest.approx(STEP)


def test_dead_pump_reads_unlocked():
    # the error stays where it was placed, flat, as with no pump current
    flat = np.full(250, PREDICTED + STEP)
    judged = lock.settle_judgement(flat, PREDICTED, STEP)
    assert not judged["locked"]
    assert lock.is_locked(flat, about=flat[-50:].mean())


def test_steady_drift_reads_unlocked():
    drifting = PREDICTED + STEP - 2.5e-12 * np.arange(250)
    assert not lock.settle_judgement(drifting, PREDICTED, STEP)["locked"]
    # drift that ends on the prediction but still moves through the window
    ending = PREDICTED + 1e-12 * (200 - np.arange(250)) + np.r_[np.full(200, STEP), np.zeros(50)]
    assert not lock.settle_judgement(ending, PREDICTED, STEP)["locked"]


def test_lock_point_missed_by_30_ps_reads_unlocked():
    assert not lock.settle_judgement(settling(end=PREDICTED + 30e-12), PREDICTED, STEP)["locked"]
    assert not lock.settle_judgement(settling(end=PREDICTED - 30e-12), PREDICTED, STEP)["locked"]
    assert lock.settle_judgement(settling(end=PREDICTED + 10e-12), PREDICTED, STEP)["locked"]


def test_start_at_the_lock_point_reads_unlocked():
    assert not lock.settle_judgement(np.full(250, PREDICTED), PREDICTED, STEP)["locked"]


@pytest.mark.parametrize("bad", [settling()[:99], np.r_[settling()[:200], np.nan, settling()[201:]]])
def test_truncated_or_garbled_settling_fails(bad):
    with pytest.raises(lock.LockError):
        lock.settle_judgement(bad, PREDICTED, STEP)


def test_trace_cut_before_the_stop_fails():
    times = 60e-9 + PERIOD * np.arange(200)
    lock.covers(times, times[-1] + 5e-9, PERIOD)
    with pytest.raises(lock.LockError):
        lock.covers(times[:150], times[-1] + 5e-9, PERIOD)


# TEN CYCLES ON TRANSISTORS
ILFD_PERIOD = VCO_PERIOD  # the divider's input
OSCILLATOR_PERIOD = ILFD_PERIOD / 2
WORDS_TEN = np.array([16, 15, 17, 14, 16, 16, 18, 15, 16, 16, 13])


def ilfd_and_divider(speed=1.0, words=WORDS_TEN, delay=300e-12, start=60e-9):
    ilfd = start + ILFD_PERIOD * np.arange(words.sum() + 40)
    counted = np.concatenate(([0], np.cumsum(words)))
    divs = start + delay + counted * ILFD_PERIOD / speed
    return ilfd, divs


def test_divider_following_its_words():
    ilfd, divs = ilfd_and_divider()
    ok, deviation, counts = lock.divider_cycles(divs, WORDS_TEN, ilfd)
    assert ok and deviation < 1e-9
    assert counts.tolist() == WORDS_TEN.tolist()


def test_divider_1p4_pct_fast_reads_wrong():
    ilfd, divs = ilfd_and_divider(speed=1.014)
    ok, deviation, _ = lock.divider_cycles(divs, WORDS_TEN, ilfd)
    assert not ok
    assert deviation > 5e-3


def test_divider_one_count_short_reads_wrong():
    words = WORDS_TEN.copy()
    words[4] -= 1
    ilfd, divs = ilfd_and_divider(words=words)
    assert not lock.divider_cycles(divs, WORDS_TEN, ilfd)[0]


def test_divider_check_needs_the_ilfd_trace():
    ilfd, divs = ilfd_and_divider()
    with pytest.raises(lock.LockError):
        lock.divider_cycles(divs, WORDS_TEN, ilfd[ilfd > divs[0] + 1e-9])
    with pytest.raises(lock.LockError):
        lock.divider_cycles(divs, WORDS_TEN[:-1], ilfd)


def vco_and_ilfd(speed=1.0, phase=0.3, count=400):
    vco = 50e-9 + OSCILLATOR_PERIOD * np.arange(2 * count + 10)
    ilfd = 50e-9 + OSCILLATOR_PERIOD * (phase + 2 * np.arange(count) / speed)
    return ilfd, vco


def test_ilfd_at_exactly_two_vco_cycles():
    ok, wander = lock.ilfd_follows(*vco_and_ilfd())
    assert ok and wander < 1e-9
    # an ILFD edge that sits on a VCO edge is not a slip
    ilfd, vco = vco_and_ilfd(phase=0.0)
    ilfd[1::2] -= 1e-15
    assert lock.ilfd_follows(ilfd[1:], vco)[0]


def test_ilfd_1p4_pct_fast_reads_wrong():
    ok, wander = lock.ilfd_follows(*vco_and_ilfd(speed=1.014))
    assert not ok
    assert wander > 1


def test_ilfd_check_needs_vco_edges_around_it():
    ilfd, vco = vco_and_ilfd()
    with pytest.raises(lock.LockError):
        lock.ilfd_follows(ilfd, vco[10:])


def test_held_slope_known_answer():
    edges = 3e-9 + (PERIOD + 4e-12) * np.arange(8)
    assert lock.held_slope(edges, PERIOD) == pytest.approx(4e-12, rel=1e-6)
    assert lock.held_slope(edges - 8e-12 * np.arange(8), PERIOD) == pytest.approx(-4e-12, rel=1e-6)


def test_correction_against_the_held_drift():
    held = 5e-12
    k = np.arange(10)
    model_slope = -20e-12
    correcting = 2.6e-9 + (held - 15e-12) * k
    assert lock.correction(correcting, held, model_slope)[0]
    # a steady drift with no correction, as a loop that does not act
    assert not lock.correction(2.6e-9 + held * k, held, model_slope)[0]
    # a fall that is only the held drift, which a free-running VCO gives
    assert not lock.correction(2.6e-9 - 5e-12 * k, -5e-12, model_slope)[0]
    # the other sense, from an early start
    assert lock.correction(1.6e-9 + 12e-12 * k, 0.0, 20e-12)[0]
    assert not lock.correction(1.6e-9 + 12e-12 * k, 0.0, -20e-12)[0]


def test_correction_needs_a_model_slope():
    with pytest.raises(lock.LockError):
        lock.correction(np.zeros(10), 0.0, 0.0)
    with pytest.raises(lock.LockError):
        lock.correction(np.r_[np.zeros(9), np.nan], 0.0, -1e-12)


def test_vctrl_step_sense():
    assert lock.vctrl_follows(0.05, 0.5e-9, 110e6)
    assert not lock.vctrl_follows(-0.05, 0.5e-9, 110e6)
    assert lock.vctrl_follows(-0.05, -0.5e-9, 110e6)
    assert lock.vctrl_follows(-0.05, 0.5e-9, -110e6)
    assert not lock.vctrl_follows(0.0002, 0.5e-9, 110e6)


def test_step_error_known_answer():
    measured = np.array([2.6e-9, 2.5e-9, 2.4e-9])
    modelled = np.array([2.6e-9, 2.45e-9, 2.42e-9])
    assert lock.step_error_pct(measured, modelled, 0.5e-9) == pytest.approx(10.0)
    assert lock.step_error_pct(modelled, measured, 0.5e-9) == pytest.approx(10.0)
    with pytest.raises(lock.LockError):
        lock.step_error_pct(measured, modelled[:2], 0.5e-9)


# START IN LOCK (third review E12)

def test_a_held_drift_within_the_bound_passes():
    assert lock.held_drift_ok(1e-12, 5e-12)
    assert lock.held_drift_ok(-4.9e-12, 5e-12)


def test_the_drift_of_a_start_at_the_reference_voltage_fails():
    # The CI run of ec77836 started the held runs at the VCO fit's reference
    # voltage and drifted 23.0, 15.9 and 26.3 ps a cycle at tt, ss_hot and ff_cold.
    for slope in (23.0e-12, 15.9e-12, 26.3e-12, -6e-12):
        assert not lock.held_drift_ok(slope, 5e-12)


def test_a_held_drift_judgement_without_a_figure_fails():
    with pytest.raises(lock.LockError):
        lock.held_drift_ok(float("nan"), 5e-12)
    with pytest.raises(lock.LockError):
        lock.held_drift_ok(1e-12, 0.0)

