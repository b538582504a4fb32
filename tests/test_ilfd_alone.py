import pytest

from benches.ilfd_alone import lock_span
from sarild.measure import MeasureError


def test_span_known_answer():
    assert lock_span(3.05e9, 3.40e9) == pytest.approx(350e6)
    assert lock_span(3.0e9, 3.3e9, centre=3.1e9) == pytest.approx(300e6)


def test_edges_on_one_side_fail():
    with pytest.raises(MeasureError):
        lock_span(3.21e9, 3.40e9)
    with pytest.raises(MeasureError):
        lock_span(3.05e9, 3.19e9)


def test_swapped_edges_fail():
    with pytest.raises(MeasureError):
        lock_span(3.40e9, 3.05e9)
