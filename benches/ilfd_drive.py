import argparse
import os
import re
import resource
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from benches import ilfd
from benches.duty import preset
from benches.vco import SETTLE_MODELS, settled_start, spice_text, varactor_nodes
from sarild.ilfd import search_edge
from sarild.measure import MeasureError, frequency
from sarild.spice import ROOT, SimulationError, corner, read_wrdata

# SETUP
TOP_HZ = 3.192e9
FLOOR_HZ = 3.05e9
RESOLUTION_HZ = 5e6
VCO_START_NS = 20  # the ILFD's seed follows the VCO's own start by this much
VCO_KICK = "IKICK_VCO inp inn pulse(0 2m 10p 20p 20p 200p 1)"
TUNING_VCTRL = (0.0, 0.3, 0.6, 0.9, 1.2)
TUNING_READ_NS = 5  # frequency read over the last part of each tuning run
MAX_STEPS = 12

LIMITS = ROOT / "signoff" / "sarild.limits.toml"
CONFIG = ROOT / "signoff" / "sarild.toml"
KIT = "sky130A/libs.tech/combined"
MODELS = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")


# CORNER FILES
def corner_entry(name, limits=LIMITS):
    """The [[corner]] table NAME of the locked limits."""
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    for entry in corners:
        if entry.get("name") == name:
            return entry
    known = ", ".join(entry.get("name", "?") for entry in corners)
    raise MeasureError(f"{limits} has no corner {name} (has {known})")


def header_text(entry, pdk):
    """Model header of a corner, laid out as the kit's combined library lays out its own sections."""
    process = entry["process"]
    res, cap = entry.get("res"), entry.get("cap")
    if (res is None) != (cap is None):
        raise MeasureError(f"corner {entry['name']} sets only one of res and cap")
    base = Path(pdk) / KIT
    rescap = f"res_{res}__cap_{cap}" if res else "res_typical__cap_typical"
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{res or 'nom'}.spice",
             f"continuous/parameters_cap_{cap or 'nom'}.spice",
             *[f"continuous/models_{kind}.spice" for kind in MODELS],
             f"corners/{process}.spice",
             f"corners/{process}/specialized_cells.spice",
             f"rescap/{rescap}.spice",
             f"rescap/{rescap}__lin.spice"]
    missing = [name for name in files if not (base / name).is_file()]
    if missing:
        raise SimulationError(f"the kit under {base} has no {', '.join(missing)}")
    lines = [f"* {entry['name']}",
             *[f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")],
             *[f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")],
             *[f".include {base / name}" for name in files],
             ".option seed=1",
             f".temp {entry['temp']:g}",
             f".param vdd={entry['vdd']:g}"]
    return "\n".join(lines) + "\n"


def cells_text(bench="ilfd", config=CONFIG):
    """The cells of BENCH as signoff gives them: drawn blocks extracted, the others from their schematics."""
    table = tomllib.loads(Path(config).read_text())
    entries = [entry for entry in table.get("bench", []) if entry.get("name") == bench]
    if not entries:
        raise MeasureError(f"{config} has no bench {bench}")
    drawn = {entry["name"]: entry["extracted"] for entry in table.get("cell", []) if "extracted" in entry}
    parts = []
    for cell in entries[0]["cell"]:
        path = ROOT / drawn[cell] if cell in drawn else ROOT / "spice" / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"{path}: no such file (run make extracted)")
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(name, folder):
    """Set the environment that signoff would give a bench at corner NAME, in FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry = corner_entry(name)
    header = folder / "header.spice"
    cells = folder / "cells.spice"
    header.write_text(header_text(entry, os.environ.get("PDK_ROOT", "/opt/pdk")))
    cells.write_text(cells_text())
    os.environ.update({"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": entry["process"],
                       "SIGNOFF_VDD": f"{entry['vdd']:g}", "SIGNOFF_TEMP": f"{entry['temp']:g}",
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
                       "SIGNOFF_DIR": str(folder)})


# SEED AND VCTRL SEARCH
def delayed(line, offset):
    """The seed source LINE with its pulse delayed by OFFSET seconds more."""
    found = re.fullmatch(r"(\S+ \S+ \S+ pulse\(\S+ \S+ )(\S+)( .*\))", line.strip())
    if found is None:
        raise MeasureError(f"not a pulse source: {line!r}")
    return f"{found[1]}{float(found[2]) + offset:.6g}{found[3]}"


def tuning_guess(vctrl, frequencies, f_wanted):
    """Vctrl at which the tuning runs put the VCO at F_WANTED, clipped to the range they span."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vctrl.size < 2 or vctrl.shape != frequencies.shape or not np.all(np.isfinite(frequencies)):
        raise MeasureError("the tuning runs need two or more finite points")
    order = np.argsort(frequencies)
    if np.any(np.diff(vctrl[order]) <= 0):
        raise MeasureError("the VCO's frequency does not rise with vctrl over the tuning runs")
    return float(np.interp(f_wanted, frequencies[order], vctrl[order]))


def bisect_vctrl(probe, inside, outside, resolution_hz, steps=MAX_STEPS):
    """Lower lock edge over vctrl, from a locking INSIDE to an OUTSIDE below it.

    PROBE(vctrl) gives (locked, frequency read in that run). The bracket is
    halved until the two frequencies read at its ends lie within
    RESOLUTION_HZ. Returns (edge, vctrl, outside frequency, beyond), where
    BEYOND is True when OUTSIDE itself locks and the edge lies past it.
    """
    locked, f_inside = probe(inside)
    if not locked:
        raise MeasureError(f"vctrl {inside:.4f} V ({f_inside / 1e9:.4f} GHz) does not lock")
    locked, f_outside = probe(outside)
    if f_outside >= f_inside:
        raise MeasureError("the far end of the vctrl bracket does not run slower")
    if locked:
        return f_outside, outside, f_outside, True
    for _ in range(steps):
        if f_inside - f_outside <= resolution_hz:
            return f_inside, inside, f_outside, False
        middle = 0.5 * (inside + outside)
        locked, f_middle = probe(middle)
        if not f_outside < f_middle < f_inside:
            raise MeasureError(f"vctrl {middle:.4f} V runs at {f_middle / 1e9:.4f} GHz, outside its bracket")
        if locked:
            inside, f_inside = middle, f_middle
        else:
            outside, f_outside = middle, f_middle
    raise MeasureError(f"no edge within {steps} steps")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# DRIVE A
def sine_edge(band, code):
    """Lower lock edge of CODE under the ilfd bench's own sine drive."""
    bench = ilfd.Bench(corner()["vdd"])
    f_vco, swing, common = bench.vco(band)
    bench.amplitude, bench.common = swing / 2, common
    if not bench.locks(code, TOP_HZ):
        raise MeasureError(f"drive A: code {code} does not lock at {TOP_HZ / 1e9:.3f} GHz")
    edge, outside, beyond = search_edge(lambda f: bench.locks(code, f), TOP_HZ, FLOOR_HZ, FLOOR_HZ,
                                        RESOLUTION_HZ, 0.0)
    found = bench.probe(code, edge)
    return {"edge": edge, "outside": outside, "beyond": beyond, "vco_hz": f_vco, "swing": swing,
            "input": found["input"], "injection": found["injection"], "tank": found["tank"],
            "runs": bench.runs, "cpu": cpu_seconds()}


# DRIVE B
def vco_circuit(band, code, vctrl, seed=""):
    bits = [(band >> bit) & 1 for bit in range(4)]
    return "\n".join([f".include {ROOT}/spice/sarild.spice", ilfd.SUPPLIES,
                      f"Vvctrl vctrl 0 {vctrl:.4f}",
                      *[f"VB{bit} b{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(4)],
                      "Xvco inp inn vctrl b3 b2 b1 b0 ib_vco vdd 0 vco",
                      "Xtank inp inn vco_tank",
                      ilfd.chain(code), VCO_KICK, seed, ilfd.HOLD,
                      *settled_start("xvco"), *SETTLE_MODELS, ".option method=trap"])


def tuning_deck(band, code):
    step = 1 / (50 * 3.6e9)
    lines = [vco_circuit(band, code, TUNING_VCTRL[0]), ".control"]
    for index, vctrl in enumerate(TUNING_VCTRL):
        lines += [f"alter Vvctrl dc={vctrl:.4f}", f"tran {step:.4g} {VCO_START_NS}n 0 {step:.4g}",
                  f"wrdata tune{index}.txt v(inp)-v(inn)", "destroy all"]
    return "\n".join(lines + [".endc"])


def probed():
    """The ilfd bench's vectors with the VCO's tank in the column of the sine sources.

    Lock is then judged against the wave that drives the buffer.
    """
    if "v(sp)-v(sn)" not in ilfd.PROBED.split():
        raise MeasureError("the ilfd bench no longer probes v(sp)-v(sn)")
    return ilfd.PROBED.replace("v(sp)-v(sn)", "v(inp)-v(inn)")


def probe_deck(band, code, vctrl, seed, stop, step):
    return f"""
{vco_circuit(band, code, vctrl, seed)}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
run
wrdata WAVES {probed()}
.endc
"""


class VcoDrive:
    def __init__(self, band, code):
        self.band, self.code = band, code
        self.bench = ilfd.Bench(corner()["vdd"])
        self.results = {}
        self.tuning = None

    def tune(self):
        """Frequency and swing of the settled VCO at each tuning vctrl, before any seed."""
        folder, _ = self.bench.deck(tuning_deck(self.band, self.code), f"vco_b{self.band:02d}_tuning")
        start = (VCO_START_NS - TUNING_READ_NS) * 1e-9
        points = []
        for index, vctrl in enumerate(TUNING_VCTRL):
            time, (tank,) = read_wrdata(folder / f"tune{index}.txt", 1)
            f_vco = frequency(time, tank, 0.0, start=start)
            swing = float(np.max(np.abs(tank[time >= start])))
            print(f"drive B tuning: vctrl {vctrl:.2f} V, {f_vco / 1e9:.4f} GHz, {swing:.3f} V peak",
                  file=sys.stderr)
            points.append((vctrl, f_vco, swing))
        self.tuning = points
        return points

    def guess(self, vctrl):
        return float(np.interp(vctrl, [p[0] for p in self.tuning], [p[1] for p in self.tuning]))

    def probe(self, vctrl):
        """The ilfd bench's probe rules with the VCO in place of the sine sources."""
        key = round(vctrl, 5)
        if key in self.results:
            found = self.results[key]
            return found["state"].locked, found["vco"]
        f_guess = self.guess(vctrl)
        start = VCO_START_NS * 1e-9
        found = None
        for phase in ilfd.PHASES:
            for settle in (ilfd.EARLY_NS, ilfd.START_NS):
                cycles, stop, step = ilfd.Bench.probe_time(0.99 * f_guess, False, settle)
                seed = delayed(ilfd.seed(f_guess, phase), start)
                text = probe_deck(self.band, self.code, vctrl, seed, start + stop, step)
                name = f"vco_b{self.band:02d}_{vctrl * 1e3:.0f}mv_s{phase}_{settle}"
                time, values = self.bench.simulate(text, name, len(probed().split()))
                after = time >= start
                time, values = time[after] - start, values[:, after]
                window = time >= time[-1] - cycles * 2 / f_guess
                f_vco = frequency(time[window], values[1][window], 0.0)
                print(f"drive B: vctrl {vctrl:.4f} V runs the VCO at {f_vco / 1e9:.4f} GHz", file=sys.stderr)
                found = self.bench.judge(self.code, f_vco, False, cycles, time, values, phase, settle)
                found["vco"] = f_vco
                if found["state"].locked:
                    break
            if not found["state"].locked:
                break
        self.results[key] = found
        return found["state"].locked, found["vco"]


def vco_edge(band, code, top_hz=TOP_HZ):
    """Lower lock edge of CODE below TOP_HZ with the VCO core and tank driving the buffer, found over vctrl."""
    drive = VcoDrive(band, code)
    points = drive.tune()
    vctrl = [p[0] for p in points]
    frequencies = [p[1] for p in points]
    inside = tuning_guess(vctrl, frequencies, top_hz)
    outside = tuning_guess(vctrl, frequencies, FLOOR_HZ)
    edge, at, f_outside, beyond = bisect_vctrl(drive.probe, inside, outside, RESOLUTION_HZ)
    found = drive.results[round(at, 5)]
    return {"band": band, "edge": edge, "vctrl": at, "outside": f_outside, "beyond": beyond,
            "floor": min(frequencies), "input": found["input"], "injection": found["injection"],
            "tank": found["tank"], "runs": drive.bench.runs}


def vco_edges(band, code):
    """The VCO drive's edge at the preset BAND, continued in the next band when it lies below its reach.

    A slower band starts its bracket at the lowest frequency that the preset
    band reached and locked.
    """
    varactor_nodes(spice_text())
    found = vco_edge(band, code)
    results = [found]
    while found["beyond"] and found["edge"] > FLOOR_HZ + RESOLUTION_HZ and found["band"] < 15:
        print(f"drive B: band {found['band']} locks down to its floor of {found['edge'] / 1e9:.4f} GHz, "
              f"so band {found['band'] + 1} continues", file=sys.stderr)
        found = vco_edge(found["band"] + 1, code, found["edge"])
        results.append(found)
    return dict(found, preset=results[0], runs=sum(result["runs"] for result in results), cpu=cpu_seconds())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--out", default=str(ROOT / "build" / "ilfd_drive"))
    arguments = parser.parse_args()
    name = arguments.corner
    if os.environ.get("SIGNOFF_HEADER"):
        name = corner()["name"]
    else:
        prepare(name, Path(arguments.out) / name)
    band, code, made_by = preset(name)
    print(f"ilfd drive at corner {name}, band {band} and DAC code {code} from the presets ({made_by})",
          file=sys.stderr)

    # BOTH DRIVES
    # Each drive has a process of its own, so that its CPU time is its own.
    with ProcessPoolExecutor(1) as first, ProcessPoolExecutor(1) as second:
        sine = first.submit(sine_edge, band, code)
        vco = second.submit(vco_edges, band, code)
        a, b = sine.result(), vco.result()

    # RESULTS
    print(f"band = {band}")
    print(f"dac_code = {code}")
    print(f"sine_vco_ghz = {a['vco_hz'] / 1e9:.4f}")
    print(f"sine_swing_v = {a['swing']:.4f}")
    print(f"sine_edge_ghz = {a['edge'] / 1e9:.4f}")
    print(f"sine_edge_input_v = {a['input']:.4f}")
    print(f"sine_edge_injection_v = {a['injection']:.4f}")
    print(f"vco_floor_ghz = {b['preset']['floor'] / 1e9:.4f}")
    print(f"vco_edge_band = {b['band']}")
    print(f"vco_edge_ghz = {b['edge'] / 1e9:.4f}")
    print(f"vco_edge_vctrl_v = {b['vctrl']:.4f}")
    print(f"vco_edge_input_v = {b['input']:.4f}")
    print(f"vco_edge_injection_v = {b['injection']:.4f}")
    for label, found in (("sine", a), ("vco", b)):
        if found["beyond"]:
            print(f"drive {label}: the far end locks, so the edge lies below {found['edge'] / 1e9:.4f} GHz",
                  file=sys.stderr)
        else:
            print(f"drive {label}: the first unlocked point is {found['outside'] / 1e9:.4f} GHz", file=sys.stderr)
    print(f"edge_difference_mhz = {(b['edge'] - a['edge']) / 1e6:.1f}")
    print(f"cpu_sine_s = {a['cpu']:.1f}")
    print(f"cpu_vco_s = {b['cpu']:.1f}")
    print(f"{a['runs']} and {b['runs']} ngspice runs", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"ilfd drive failed: {error}", file=sys.stderr)
        sys.exit(1)
