"""Behavioural loop parameters fitted to the block benches."""

import csv
from pathlib import Path

import numpy as np

from sarild.measure import MeasureError, waveform


def tuning_row(path, code):
    """(vctrl, frequency in Hz) of one band code from the VCO bench's tuning.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    points = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"code", "vctrl", "frequency_ghz"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a tuning table")
        for row in reader:
            try:
                if int(row["code"]) == code:
                    points.append((float(row["vctrl"]), float(row["frequency_ghz"]) * 1e9))
            except (TypeError, ValueError) as error:
                raise MeasureError(f"{path}: garbled row {row}") from error
    if len(points) < 3:
        raise MeasureError(f"{path}: {len(points)} points for code {code}, need three or more")
    points.sort()
    vctrl, frequency = (np.array(column) for column in zip(*points))
    return vctrl, frequency


def operating_point(vctrl, frequency, at):
    """Frequency and local slope at vctrl AT, from a parabola through the three nearest points."""
    vctrl, frequency = waveform(vctrl, frequency)
    if not vctrl[0] <= at <= vctrl[-1]:
        raise MeasureError(f"{at:g} V lies outside the table ({vctrl[0]:g} to {vctrl[-1]:g} V)")
    nearest = np.sort(np.argsort(np.abs(vctrl - at), kind="stable")[:3])
    coefficients = np.polyfit(vctrl[nearest] - at, frequency[nearest], 2)
    return float(coefficients[2]), float(coefficients[1])


def place_reference(first_edge, period, gap, earliest):
    """Time of a reference edge, EARLIEST or up to one PERIOD later, that lies GAP
    before an edge of a clock whose edges are at FIRST_EDGE + k * PERIOD.
    """
    if not (np.isfinite(first_edge) and np.isfinite(gap) and np.isfinite(earliest)):
        raise MeasureError("edge times must be finite")
    if not period > 0:
        raise MeasureError("the period must be positive")
    return earliest + (first_edge - gap - earliest) % period
