import numpy as np
import pytest

from benches import loop
from sarild import lock, mash, spice

PERIOD = loop.REF_PERIOD / loop.N_FRAC
WORDS = loop.RATIO_INT + np.concatenate(([0], mash.offsets(loop.RATIO_FRAC, 60)))


def divider_edges(reset_words=3, bare=2, cycles=24, start=20e-9, error=0.0):
    """Edges of a divider whose VCO runs exactly at N = 15.96 times the reference."""
    lengths = np.concatenate((np.full(reset_words, 16), np.full(bare, loop.RATIO_INT), WORDS))[:cycles]
    edges = start + PERIOD * np.concatenate(([0], np.cumsum(lengths)))
    return edges + error


def test_clean_divider_gives_a_flat_corrected_phase():
    edges, phase, first = loop.mash_phase(divider_edges())
    clean = edges - phase
    steps = np.diff(clean)
    assert first == 5
    assert np.allclose(steps, loop.REF_PERIOD, atol=1e-15)


def test_constant_delay_survives_the_correction():
    edges, phase, _ = loop.mash_phase(divider_edges(error=300e-12))
    base, reference, _ = loop.mash_phase(divider_edges())
    assert np.allclose((edges - phase) - (base - reference), 300e-12, atol=1e-15)


def test_missing_edge_raises():
    edges = np.delete(divider_edges(), 9)
    with pytest.raises(spice.SimulationError):
        loop.mash_phase(edges)


def test_short_run_that_matches_two_ways_raises():
    with pytest.raises(spice.SimulationError):
        loop.mash_phase(divider_edges(cycles=6))


def test_correction_sign():
    falling = 500e-12 * np.exp(-np.arange(10) / 8.0)
    assert loop.corrects(falling)
    assert not loop.corrects(falling[::-1])
    assert not loop.corrects(-falling)


def test_correction_needs_a_real_series():
    with pytest.raises(lock.LockError):
        loop.corrects([1e-12, np.nan, 0.0])
    with pytest.raises(lock.LockError):
        loop.corrects([1e-12])


def test_dead_divider_raises():
    with pytest.raises(spice.SimulationError, match="does not run"):
        loop.mash_phase(np.array([1e-9, 2e-9]))
