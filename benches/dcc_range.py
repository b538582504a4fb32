"""Correction range of the DCC: kit buffers drive it at 1.6 GHz with a set duty cycle, into 100 fF."""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches.duty import BAND, CYCLES, LOAD, NEAR_FINAL, TARGET_HZ, run_bench
from sarild.duty import correction_range, cycle_duties, settled_duty, settling, steady_duty
from sarild.measure import MeasureError
from sarild.mmd import increasing
from sarild.spice import SimulationError, corner, kit_cells, read_wrdata, run, workdir

FREQUENCY = TARGET_HZ / 2
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 100  # 50 steps a VCO cycle, as in the duty bench
SOURCE_EDGE = 30e-12
INPUT_DUTIES = [30, 35, 40, 44, 46, 48, 50, 52, 54, 56, 60, 65, 70]  # % aimed at the DCC input
WORKERS = 2
BISECTIONS = 3

# The buffers stretch the high time by a few tens of picoseconds, so a short
# run at 50 % reads that offset and each source is set that much lower.
CALIBRATION_STOP = 30 * PERIOD
CALIBRATION_CYCLES = 20

# The control node starts where the operating point leaves it, near 0.24 V,
# so each run also shows the corrector's start from cold. The OTA slews 4.2 pF
# for 200 to 400 ns before the loop closes, and points near the edges of the
# range settle slowest.
STOP = 1.2e-6


def deck(cells, duty, stop, waves):
    """The source at DUTY (a fraction) through buf_2 and buf_4 into the DCC and its load."""
    width = duty * PERIOD - SOURCE_EDGE
    if not 0 < width < PERIOD - 3 * SOURCE_EDGE:
        raise MeasureError(f"a source duty of {duty * 100:.2f} % leaves no room for its edges")
    return f"""
.include {Path(cells).resolve()}
vddd vddd 0 {{vdd}}
vddb vddb 0 {{vdd}}

* SOURCE AND KIT BUFFERS
* The pulse source's high time between its half-swing points is its width
* plus one edge.
vsource source 0 pulse(0 {{vdd}} {PERIOD / 4:.6e} {SOURCE_EDGE:.6e} {SOURCE_EDGE:.6e} {width:.6e} {PERIOD:.6e})
xpredrive source 0 0 vddb vddb predrive sky130_fd_sc_hd__buf_2
xdrive predrive 0 0 vddb vddb clk_dcc sky130_fd_sc_hd__buf_4
cw_clk_dcc clk_dcc 0 15f

* CORRECTOR AND LOAD
xdcc clk_dcc clk_out vddd 0 dcc
cload clk_out 0 {LOAD}

.option method=trap
.save v(clk_dcc) v(clk_out) v(xdcc.vctl)
.tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}
.control
run
wrdata {waves} v(clk_dcc) v(clk_out) v(xdcc.vctl)
.endc
"""


def buffer_offset(folder, cells, vdd):
    """Input duty at the DCC less the source duty, from a short run at 50 %."""
    point = folder / "calibration"
    point.mkdir(exist_ok=True)
    run(deck(cells, 0.5, CALIBRATION_STOP, "calibration.txt"), "calibration", point)
    time, (middle, _, _) = increasing(*read_wrdata(point / "calibration.txt", 3))
    return settled_duty(time, middle, vdd / 2, CALIBRATION_CYCLES) - 0.5


def measure(folder, cells, label, source, vdd):
    """Input and output duty, output settling and control voltage with the source at SOURCE."""
    name = f"duty_{label}"
    point = folder / name
    point.mkdir(exist_ok=True)
    run(deck(cells, source, STOP, "range.txt"), name, point)
    time, (middle, out, control) = increasing(*read_wrdata(point / "range.txt", 3))
    result = {"label": label, "source": source, "in": steady_duty(time, middle, vdd / 2, CYCLES, STOP),
              "out": None, "band": None, "near": None, "why": ""}
    last = time >= STOP - CYCLES * PERIOD
    result["ctrl"] = float(np.mean(control[last]))
    try:
        result["out"] = steady_duty(time, out, vdd / 2, CYCLES, STOP)
    except MeasureError as error:
        result["why"] = str(error)
        return result
    starts, duties = cycle_duties(time, out, vdd / 2)
    result["band"] = settling(starts, duties, *BAND, CYCLES)
    result["near"] = settling(starts, duties, result["out"] - NEAR_FINAL, result["out"] + NEAR_FINAL, CYCLES)
    return result


def meets(result):
    return result["out"] is not None and BAND[0] <= result["out"] <= BAND[1]


def collect(futures, failures):
    results = []
    for label, future in futures:
        try:
            results.append(future.result())
        except (MeasureError, SimulationError) as error:
            failures.append(f"point {label}: {error}")
    return results


def span(results):
    return correction_range([(result["in"], result["out"]) for result in results], *BAND)


def brackets(results):
    """The passing and failing points either side of each edge of the range that lies inside the sweep."""
    low, high, low_end, high_end = span(results)
    ordered = sorted(results, key=lambda result: result["in"])
    inputs = [result["in"] for result in ordered]
    pairs = {}
    if not low_end:
        index = inputs.index(low)
        pairs["low"] = (ordered[index - 1], ordered[index])
    if not high_end:
        index = inputs.index(high)
        pairs["high"] = (ordered[index], ordered[index + 1])
    return pairs


def settle_text(result):
    if result["out"] is None:
        return result["why"]
    if not meets(result):
        return "outside the band"
    times = []
    for settled in (result["band"], result["near"]):
        times.append(f"{settled.time * 1e9:.1f}" if settled.settled else f"not settled ({settled.reason})")
    return "   ".join(times)


def main(cpu):
    spot = corner()
    folder = workdir("dcc_range")
    vdd = spot["vdd"]
    cells = kit_cells(("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"), folder=folder)
    print(f"corner {spot['name']} at {vdd} V and {spot['temp']} C")
    print(f"DCC at {FREQUENCY / 1e9:.3f} GHz from a pulse source through sky130_fd_sc_hd__buf_2 and buf_4, "
          f"into {LOAD}; {STOP * 1e9:.0f} ns a point, the control node from the operating point")

    # SOURCE OFFSET
    with cpu.part("offset"):
        offset = buffer_offset(folder, cells, vdd)
    print(f"buffer_offset_pct = {offset * 100:.2f}")

    # SWEEP
    failures = []
    with cpu.part("sweep"), ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [(str(target), pool.submit(measure, folder, cells, str(target), target / 100 - offset, vdd))
                   for target in INPUT_DUTIES]
        results = collect(futures, failures)

    # EDGES
    # Each edge that lies inside the sweep is bisected on the source duty
    # between its passing and failing points.
    try:
        pairs = brackets(results) if not failures else {}
    except MeasureError:
        pairs = {}
    with cpu.part("bisection"), ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for step in range(1, BISECTIONS + 1):
            futures = [(f"{edge}{step}", pool.submit(measure, folder, cells, f"{edge}{step}",
                                                     (lower["source"] + upper["source"]) / 2, vdd))
                       for edge, (lower, upper) in pairs.items()]
            found = collect(futures, failures)
            results += found
            if failures:
                break
            for (edge, (lower, upper)), result in zip(list(pairs.items()), found):
                pairs[edge] = (result, upper) if meets(result) == meets(lower) else (lower, result)

    # TABLE
    print("point   source %   input %   output %   vctl V   into the band (ns)   within 0.5 points (ns)")
    for result in sorted(results, key=lambda result: result["in"]):
        out = "-" if result["out"] is None else f"{result['out'] * 100:.2f}"
        print(f"{result['label']:>5}   {result['source'] * 100:8.2f}   {result['in'] * 100:7.2f}   {out:>8}   "
              f"{result['ctrl']:6.3f}   {settle_text(result)}")
    for result in results:
        print(f"duty_in_{result['label']}_pct = {result['in'] * 100:.2f}")
        if result["out"] is not None:
            print(f"duty_out_{result['label']}_pct = {result['out'] * 100:.2f}")
    for line in failures:
        print(line)
    if failures:
        raise SimulationError(f"{len(failures)} points failed")

    # SETTLING FROM COLD AT 50 %
    middle = next(result for result in results if result["label"] == "50")
    for name, settled in (("dcc_settle_cold_ns", middle["band"]), ("dcc_settle_half_pct_cold_ns", middle["near"])):
        if settled is not None and settled.settled:
            print(f"{name} = {settled.time * 1e9:.1f}")
        else:
            print(f"{name} not settled: {settled.reason if settled else middle['why']}")

    # RANGE
    low, high, low_end, high_end = span(results)
    print(f"dcc_range_low_pct = {low * 100:.2f}")
    print(f"dcc_range_high_pct = {high * 100:.2f}")
    inputs = sorted(result["in"] for result in results)
    for edge, at_end, value, beyond in (("low", low_end, low, -1), ("high", high_end, high, 1)):
        if at_end:
            print(f"dcc_range_{edge}_pct is the end of the sweep; the range reaches further")
        else:
            print(f"dcc_range_{edge}_pct: the next point out, at {inputs[inputs.index(value) + beyond] * 100:.2f} %, "
                  f"fails")


if __name__ == "__main__":
    run_bench(main, "dcc_range")
