import re

import pytest

from benches.pfdcp import EDGE, FIRST_EDGE, PERIOD, shifted_clock


def rising_edges(text):
    points = re.search(r"pwl\((.*)\)", text).group(1).split()
    times = [float(value) for value in points[0::2]]
    levels = points[1::2]
    return [times[index - 1] for index in range(1, len(levels))
            if levels[index - 1] == "0" and levels[index] == "{vdd}"]


def test_later_div_is_a_positive_offset():
    edges = rising_edges(shifted_clock("div", "div", [0.0, 1e-9, -0.5e-9]))
    expected = [FIRST_EDGE, FIRST_EDGE + PERIOD + 1e-9, FIRST_EDGE + 2 * PERIOD - 0.5e-9]
    assert edges == pytest.approx(expected, abs=1e-15)


def test_each_cycle_is_half_high():
    text = shifted_clock("div", "div", [0.2e-9, 0.2e-9])
    times = [float(value) for value in re.search(r"pwl\((.*)\)", text).group(1).split()[0::2]]
    assert times[3] - times[1] == pytest.approx(PERIOD / 2, abs=1e-15)
    assert times[2] - times[1] == pytest.approx(EDGE, abs=1e-15)
