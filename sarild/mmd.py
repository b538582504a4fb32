"""Period and delay checks for the multi-modulus divider."""

import numpy as np

from sarild.measure import MeasureError


def _edges(edges, minimum=2):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < minimum:
        raise MeasureError(f"need at least {minimum} edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edges must be finite and increasing")
    return edges


def increasing(time, values):
    """Drop samples whose time repeats the one before, as wrdata rounds tiny steps."""
    time = np.asarray(time, dtype=float)
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time[keep], np.asarray(values)[..., keep]


def ratio_at_edges(edges, change_times, ratios, guard):
    """The ratio in force at each of EDGES.

    RATIOS[0] holds before CHANGE_TIMES[0], RATIOS[k + 1] from CHANGE_TIMES[k] on.
    A change closer than GUARD to an edge makes that period ambiguous and raises.
    """
    edges = _edges(edges, 1)
    change_times = np.asarray(change_times, dtype=float)
    if len(ratios) != change_times.size + 1:
        raise MeasureError("need one ratio more than change times")
    if change_times.size and np.any(np.diff(change_times) <= 0):
        raise MeasureError("change times must increase")
    for edge in edges:
        if change_times.size and np.min(np.abs(change_times - edge)) < guard:
            raise MeasureError(f"a ratio change lies within {guard:g} s of the edge at {edge:g} s")
    return np.asarray(ratios)[np.searchsorted(change_times, edges, side="right")]


def ratio_errors(edges, expected, input_period, tolerance):
    """Periods between successive EDGES whose length is not EXPECTED times INPUT_PERIOD.

    EXPECTED holds one ratio for each period. Returns the count and the measured
    lengths in input periods.
    """
    edges = _edges(edges)
    expected = np.asarray(expected, dtype=float)
    if expected.shape != (edges.size - 1,):
        raise MeasureError(f"{edges.size - 1} periods but {expected.size} expected ratios")
    if not input_period > 0 or not tolerance > 0:
        raise MeasureError("input period and tolerance must be positive")
    periods = np.diff(edges)
    wrong = np.abs(periods - expected * input_period) > tolerance
    return int(np.count_nonzero(wrong)), periods / input_period


def edge_delay(input_edges, output_edges, input_period):
    """Mean delay from each output edge back to the last input edge before it.

    The delay must be shorter than one input period, so a spread of more than a
    quarter period between edges means the edges are not related and raises.
    """
    input_edges = _edges(input_edges)
    output_edges = _edges(output_edges, 1)
    index = np.searchsorted(input_edges, output_edges) - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before every input edge")
    if np.any(output_edges > input_edges[-1] + input_period):
        raise MeasureError("input edges end before the output edges")
    delays = output_edges - input_edges[index]
    if np.ptp(delays) > input_period / 4:
        raise MeasureError(f"delays spread over {np.ptp(delays):g} s")
    return float(np.mean(delays))


def changes_after_edges(edges, change_times):
    """Time from the last of EDGES before each change to the change itself."""
    edges = _edges(edges, 1)
    change_times = np.asarray(change_times, dtype=float)
    if change_times.ndim != 1 or change_times.size == 0 or not np.all(np.isfinite(change_times)):
        raise MeasureError("need finite change times")
    index = np.searchsorted(edges, change_times) - 1
    if np.any(index < 0):
        raise MeasureError("a ratio change comes before every edge")
    return change_times - edges[index]


def clock_period(edges, expected, tolerance):
    """Mean period of EDGES, which must lie within the fraction TOLERANCE of EXPECTED."""
    edges = _edges(edges, 3)
    if not expected > 0 or not tolerance > 0:
        raise MeasureError("expected period and tolerance must be positive")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    if abs(period / expected - 1) > tolerance:
        raise MeasureError(f"clock period {period:g} s where {expected:g} s was due")
    return float(period)
