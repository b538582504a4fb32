from pathlib import Path

import numpy as np
import pytest

from benches import mmd as bench
from benches.ilfd import seed
from benches.loop_behavioural import TARGET_HZ
from sarild.measure import MeasureError
from sarild.mmd import (changes_after_edges, clock_period, edge_delay, increasing, ratio_at_edges,
                        ratio_errors)

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 625e-12
TOLERANCE = 10e-12


def edges_for(ratios, start=3e-9):
    return start + PERIOD * np.concatenate(([0], np.cumsum(ratios)))


def test_right_periods_give_no_error():
    ratios = [12, 15, 16, 17, 20, 13]
    count, lengths = ratio_errors(edges_for(ratios), ratios, PERIOD, TOLERANCE)
    assert count == 0
    assert lengths == pytest.approx(ratios)


def test_one_wrong_period_counts_once():
    ratios = [16, 16, 16, 16]
    edges = edges_for([16, 17, 16, 16])
    count, _ = ratio_errors(edges, ratios, PERIOD, TOLERANCE)
    assert count == 1


def test_half_and_double_rates_fail_every_period():
    ratios = [16] * 5
    assert ratio_errors(edges_for([8] * 5), ratios, PERIOD, TOLERANCE)[0] == 5
    assert ratio_errors(edges_for([32] * 5), ratios, PERIOD, TOLERANCE)[0] == 5


def test_tolerance_is_honoured_both_ways():
    edges = edges_for([16, 16])
    edges[1] += 9e-12
    assert ratio_errors(edges, [16, 16], PERIOD, TOLERANCE)[0] == 0
    edges[1] += 2e-12
    assert ratio_errors(edges, [16, 16], PERIOD, TOLERANCE)[0] == 2


def test_period_and_ratio_counts_must_agree():
    with pytest.raises(MeasureError):
        ratio_errors(edges_for([16, 16, 16]), [16, 16], PERIOD, TOLERANCE)


@pytest.mark.parametrize("edges", [[1e-9], [1e-9, np.nan, 3e-9], [3e-9, 2e-9, 4e-9]])
def test_garbled_edges_fail(edges):
    with pytest.raises(MeasureError):
        ratio_errors(edges, [16] * (len(edges) - 1), PERIOD, TOLERANCE)


def test_ratio_in_force_at_each_edge():
    edges = np.array([0.0, 10e-9, 20e-9, 30e-9])
    ratios = ratio_at_edges(edges, [5e-9, 25e-9], [16, 12, 20], 0.5e-9)
    assert list(ratios) == [16, 12, 12, 20]


def test_change_near_an_edge_is_ambiguous():
    with pytest.raises(MeasureError):
        ratio_at_edges([0.0, 10e-9], [10.2e-9], [16, 12], 0.5e-9)


def test_delay_back_to_the_last_input_edge():
    inputs = 1e-9 + PERIOD * np.arange(100)
    outputs = inputs[[16, 32, 48]] + 180e-12
    assert edge_delay(inputs, outputs, PERIOD) == pytest.approx(180e-12)


def test_delay_counts_from_the_last_edge_before_the_output():
    inputs = 1e-9 + PERIOD * np.arange(100)
    outputs = inputs[[16, 32, 48]] + 180e-12
    falls = inputs + PERIOD / 2
    assert edge_delay(falls, outputs, PERIOD) == pytest.approx(180e-12 - PERIOD / 2 + PERIOD)
    assert edge_delay(falls, outputs, PERIOD) != pytest.approx(180e-12)


def test_unrelated_edges_fail():
    inputs = 1e-9 + PERIOD * np.arange(100)
    outputs = inputs[[16, 32, 48]] + np.array([50e-12, 300e-12, 500e-12])
    with pytest.raises(MeasureError):
        edge_delay(inputs, outputs, PERIOD)


def test_output_before_any_input_fails():
    with pytest.raises(MeasureError):
        edge_delay(1e-9 + PERIOD * np.arange(10), [0.5e-9], PERIOD)


def test_repeated_times_are_dropped():
    time, values = increasing([0.0, 1.0, 1.0, 2.0], np.array([[0.0, 1.0, 5.0, 2.0]]))
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(values[0]) == [0.0, 1.0, 2.0]


def test_backward_time_fails():
    with pytest.raises(MeasureError):
        increasing([0.0, 2.0, 1.0], np.array([[0.0, 1.0, 2.0]]))


# LOOP-TIMED WORDS

def test_change_after_the_last_edge_before_it():
    edges = np.array([0.0, 10e-9, 20e-9])
    after = changes_after_edges(edges, [2.6e-9, 17e-9, 21e-9])
    assert after == pytest.approx([2.6e-9, 7e-9, 1e-9])


def test_change_before_every_edge_fails():
    with pytest.raises(MeasureError):
        changes_after_edges([5e-9, 15e-9], [2e-9])
    with pytest.raises(MeasureError):
        changes_after_edges([5e-9, 15e-9], [np.nan])


def test_clock_period_known_answer_and_wrong_rates():
    edges = 1e-9 + PERIOD * np.arange(40)
    assert clock_period(edges, PERIOD, 1e-3) == pytest.approx(PERIOD)
    with pytest.raises(MeasureError):
        clock_period(1e-9 + 2 * PERIOD * np.arange(40), PERIOD, 1e-3)
    with pytest.raises(MeasureError):
        clock_period(1e-9 + 0.99 * PERIOD * np.arange(40), PERIOD, 1e-3)
    with pytest.raises(MeasureError):
        clock_period(edges[:2], PERIOD, 1e-3)


def test_recorded_loop_lengths_fail_where_bit_0_falls():
    lengths = np.loadtxt(ROOT / "tests" / "cases" / "mmd_ss_hot_loop_lengths.txt", dtype=int)
    words = [16, 16, 16, 15] + bench.loop_words()[:lengths.size - 4]
    count, measured = ratio_errors(edges_for(lengths), words, PERIOD, TOLERANCE)
    wrong = np.nonzero(np.rint(measured) != words)[0]
    falls = [index for index in range(1, len(words)) if words[index - 1] & 1 and not words[index] & 1]
    assert count == 3
    assert wrong.tolist() == falls == [6, 8, 11]


def loop_schedule():
    late = [12, 20, 16]
    loop = bench.loop_words()
    changes, final = bench.schedule(50e-9, late, loop, PERIOD)
    ratios = [bench.START_RATIO] + late + loop
    edges = 50e-9 + PERIOD * np.concatenate(([0], np.cumsum(ratios)))
    return late, changes, final, ratios, edges


def test_loop_words_follow_the_cleared_mash():
    assert bench.loop_words()[:12] == [15, 15, 18, 15, 16, 15, 17, 16, 16, 15, 17, 15]


def test_late_words_change_ahead_of_their_edge():
    late, changes, final, ratios, edges = loop_schedule()
    assert final == pytest.approx(edges[-1], abs=1e-15)
    assert edges[1:len(late) + 1] - changes[:len(late)] == pytest.approx([bench.CHANGE_BEFORE_EDGE] * len(late))
    assert list(ratio_at_edges(edges[:-1], changes, ratios, bench.GUARD)) == ratios


def test_loop_words_change_on_reference_falling_edges():
    late, changes, final, ratios, edges = loop_schedule()
    loop_changes = changes[len(late):]
    assert np.diff(loop_changes) == pytest.approx(bench.REF_PERIOD)
    first_load = edges[len(late) + 1]
    assert first_load - loop_changes[0] == pytest.approx(bench.LOCK_OFFSET + bench.REF_PERIOD / 2)
    after = changes_after_edges(edges, loop_changes)
    assert after.min() > 1.5e-9 and after.max() < 5e-9


def test_every_ratio_bit_passes_a_kit_buffer():
    text = bench.bit_sources([10e-9], [16, 15])
    for bit in range(5):
        assert f"xbuf{bit} ri{bit} 0 0 vddr vddr r{bit} sky130_fd_sc_hd__buf_2" in text
    assert f"1.000000e-08 {{1*vdd}} {10e-9 + bench.BRIDGE_EDGE:.6e} {{0*vdd}}" in text


# DRIVE

def divider_deck_lines(code=1):
    text = bench.divider_deck("cells.spice", (code, 0.4, 1.2, 120.0), 200e-9, [10e-9], [16, 15])
    return [line.split() for line in text.lower().splitlines() if line.strip() and not line.startswith("*")]


def test_divider_deck_starts_the_ilfd_from_the_seed_and_never_a_kick():
    lines = divider_deck_lines()
    seeds = [words for words in lines if words[0] == "iseed"]
    assert len(seeds) == 1 and seeds[0][1:3] == ["tb", "ta"]
    assert seeds[0][3:] == seed(TARGET_HZ, 0).lower().split()[3:]
    assert not [words for words in lines if "kick" in words[0]]
    assert ["rhold", "vtune", "vhold", "1k"] in lines


def test_divider_deck_drives_the_ilfd_through_the_loaded_vco_buffer():
    lines = divider_deck_lines(code=5)
    assert ["vsp", "sp", "0", "sin(1.2000", "0.4000", "3.192e+09)"] in lines
    assert ["vsn", "sn", "0", "sin(1.2000", "-0.4000", "3.192e+09)"] in lines
    assert ["rsp", "sp", "inp", "120.0"] in lines and ["rsn", "sn", "inn", "120.0"] in lines
    assert ["xbuf", "inp", "inn", "inj", "injd", "ib_buf", "vddb", "0", "vco_buf"] in lines
    assert ["xbufload", "inj", "injd", "vddb", "vco_buf_load"] in lines
    assert ["xilfd", "inj", "outp", "outn", "vtune", "ta", "tb", "td", "ts", "ib_ilfd", "vddi", "0", "ilfd"] in lines
    assert ["vc2", "c2", "0", "{1*vdd}"] in lines and ["vc1", "c1", "0", "{0*vdd}"] in lines


def test_divider_deck_has_one_converter_on_its_own_supply():
    lines = divider_deck_lines()
    converters = [words for words in lines if words[-1] == "cml2cmos"]
    assert converters == [["xconv", "outp", "outn", "to_dcc", "to_mmd", "ib_cml", "vddc", "0", "cml2cmos"]]
    names = [words[0] for words in lines if not words[0].startswith(".")]
    assert len(names) == len(set(names))
    sources = {words[0]: words[1] for words in lines if words[0].startswith("v") and len(words) > 2}
    assert sources["vddb"] == "vddb" and sources["vddm"] == "vddm" and sources["vddc"] == "vddc"
