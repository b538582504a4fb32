"""Supply currents of the power bench: block shares, whole cycles and the sense-source netlist."""

import re

import numpy as np

from sarild.measure import MeasureError, crossings

# Blocks of spice/sarild.spice by share of the supply. The coils have no
# supply pin.
SHARES = {
    "bias": ("bias",),
    "pfd_cp": ("pfd", "cp", "lpf"),
    "vco": ("vco",),
    "vco_buf": ("vco_buf", "vco_buf_load"),
    "ilfd": ("ilfd", "ilfd_dac"),
    "cml2cmos": ("cml2cmos",),
    "dcc": ("dcc",),
    "mmd": ("mmd",),
    "input_buffers": ("sky130_fd_sc_hd__buf_2",),
}
PASSIVE = ("vco_tank", "ilfd_coils")


def sensed_netlist(text, top="sarild", supply="vdd"):
    """TEXT with each block of subcircuit TOP fed from vdd through a zero-volt source of its share.

    Returns (text, shares present). A block of no share, or any other element
    on the supply inside TOP, fails.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{top}\s", line, re.I)), None)
    if start is None:
        raise MeasureError(f"no subcircuit {top}")
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise MeasureError(f"subcircuit {top} has no .ends")
    ports = " ".join(line.lstrip("+") for line in lines[start:end]
                     if line.startswith((".subckt", ".SUBCKT", "+")))
    if supply not in ports.lower().split():
        raise MeasureError(f"{top} has no {supply} port")
    share_of = {cell: share for share, cells in SHARES.items() for cell in cells}
    used = []
    out = lines[:start]
    header = True
    for line in lines[start:end]:
        words = line.split()
        header = header and (line.startswith(("+", ".subckt", ".SUBCKT")))
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if header or not words or line.startswith("*") or supply not in nodes:
            out.append(line)
            continue
        if line.startswith("+"):
            raise MeasureError(f"a continued line in {top} names the supply: {line.strip()}")
        if words[0][0].lower() != "x":
            raise MeasureError(f"{words[0]} in {top} is on the supply and belongs to no block")
        cell = nodes[-1]
        if cell in PASSIVE or cell not in share_of:
            raise MeasureError(f"{words[0]} ({cell}) in {top} is on the supply and belongs to no share")
        share = share_of[cell]
        if share not in used:
            used.append(share)
        out.append(" ".join(word if word.lower() != supply else f"{supply}_{share}" for word in words))
    out.append("* SUPPLY SENSE")
    out += [f"vsense_{share} {supply} {supply}_{share} 0" for share in used]
    return "\n".join(out + lines[end:]) + "\n", used


def whole_cycles(edges, start, stop, minimum=3):
    """First and last of the rising EDGES that bound whole cycles inside START..STOP."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < minimum + 1:
        raise MeasureError(f"{max(inside.size - 1, 0)} whole cycles between {start * 1e9:.1f} and "
                           f"{stop * 1e9:.1f} ns, fewer than {minimum}")
    return float(inside[0]), float(inside[-1]), inside.size - 1


def mean_between(time, values, start, stop):
    """Time average of VALUES over START..STOP, by the trapezoid rule on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("time and values must be equal finite arrays")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the trace does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    curve = np.interp(grid, time, values)
    return float(np.sum((curve[1:] + curve[:-1]) * np.diff(grid)) / 2 / (stop - start))


def frequency_between(time, difference, start, stop):
    """Mean frequency of a differential waveform from its rising zero crossings in START..STOP."""
    edges = crossings(time, difference, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising crossings between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0]), edges


def supply_balance(total, parts, tolerance=0.002, floor=1e-6):
    """Fail unless the shares add up to the supply's own current within TOLERANCE (or FLOOR amps)."""
    summed = float(sum(parts))
    if not np.isfinite(total) or abs(summed - total) > max(tolerance * abs(total), floor):
        raise MeasureError(f"the shares add up to {summed * 1e3:.4f} mA against {total * 1e3:.4f} mA "
                           f"from the supply")
    return summed
