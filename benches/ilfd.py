"""ILFD bench: free-running frequency per DAC code, calibration and lock edges."""

import itertools
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sarild.ilfd import (find_window, longest_live_run, free_frequency, lock_state, search_edge, smallest_step,
                         worst_edges)
from sarild.measure import MeasureError
from sarild.spice import ROOT, SimulationError, corner, read_wrdata, run, workdir

# SETUP
LOAD_FF = 20  # CML2CMOS input pair
AMPLITUDE = 0.35  # VCO swing at the buffer input, per side
COUNT_MHZ = 12.5  # one calibration count at the VCO
TARGET_GHZ = 3.192
OFFSETS_GHZ = (-0.030, 0.0, 0.030)
JUDGED = 50  # output cycles judged for lock
SETTLE_NS = 70
FREE_NS = 40
MIN_SWING = 0.2  # differential, peak to peak
WORKERS = 2

# EDGE SEARCH
ROW_LOW_GHZ = 3.10
ROW_HIGH_GHZ = 3.30
SPAN_GHZ = 0.10  # search ends this far past each row limit
RESOLUTION_MHZ = 5
MARGIN_MHZ = 25  # an edge this far past its limit is not refined further


HOLD = """
* VTUNE HOLD
* The varactor gates take about 150 fC from vtune as the swing builds up, and the
* DAC returns it with a time constant of 15 to 35 ns. A large capacitor charged
* to the operating point holds vtune at its settled value, so a short free run
* reads the settled frequency. Lock probes run without it and settle for 70 ns,
* because a hold released under injection left a 10 mV step on vtune.
RHOLD vtune vhold 10
CHOLD vhold 0 100p
"""


def deck(code, f_in, amplitude, stop, step, waves, hold):
    bits = [(code >> bit) & 1 for bit in range(4)]
    hold = HOLD if hold else ""
    return f"""
.include {ROOT}/spice/sarild.spice
VDDB vddb 0 {{vdd}}
VDDI vddi 0 {{vdd}}
VDDD vddd 0 {{vdd}}
IBB vddb ibb 50u
IBI vddi ibi 50u

* SOURCE
VSP sp 0 sin(0.9 {amplitude} {f_in})
VSN sn 0 sin(0.9 {-amplitude} {f_in})
RSP sp inp 50
RSN sn inn 50

* BLOCKS
XBUF inp inn inj injn ibb vddb 0 vco_buf
XILFD inj outp outn vtune ta tb td ts ibi vddi 0 ilfd
XDAC c3 c2 c1 c0 vtune vddd 0 ilfd_dac
VC3 c3 0 {{{bits[3]}*vdd}}
VC2 c2 0 {{{bits[2]}*vdd}}
VC1 c1 0 {{{bits[1]}*vdd}}
VC0 c0 0 {{{bits[0]}*vdd}}

* COILS AND LOAD
Xcoils ta tb td ts vtune ilfd_coils
CLP outp 0 {LOAD_FF}f
CLN outn 0 {LOAD_FF}f

* Starts the tank off its balance point, since the operating point is symmetric.
IKICK 0 ta pulse(0 5m 0 10p 10p 300p 1)

{hold}
.option method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata {waves} v(outp)-v(outn) v(sp)-v(sn) v(outp) i(VDDI) i(VDDB) v(vtune)
.endc
"""


class Bench:
    def __init__(self):
        self.folder = workdir("ilfd")
        self.serial = itertools.count(1)
        self.count = 0
        self.probes = {}
        self.lock = threading.Lock()

    def simulate(self, code, f_in, amplitude, stop, step, hold=False):
        number = next(self.serial)
        self.count = max(self.count, number)
        name = f"ilfd_{number:03d}_c{code:02d}_{f_in / 1e6:.0f}"
        sub = self.folder / name
        sub.mkdir(exist_ok=True)
        run(deck(code, f_in, amplitude, stop, step, f"{name}.txt", hold), name, sub)
        return read_wrdata(sub / f"{name}.txt", 6)

    def free_run(self, code):
        f_out_max = 2.0e9
        time, values = self.simulate(code, 3.2e9, 0.0, FREE_NS * 1e-9, 1 / (50 * f_out_max), hold=True)
        try:
            return free_frequency(time, values[0], FREE_NS * 1e-9 / 2, MIN_SWING)
        except MeasureError as error:
            print(f"code {code} does not oscillate: {error}", file=sys.stderr)
            return float("nan")

    def probe(self, code, f_in):
        # Every (code, frequency) pair is simulated once, because the calibrations
        # at the three held frequencies often land on the same code.
        key = (code, round(f_in))
        with self.lock:
            if key in self.probes:
                return self.probes[key]
        stop = SETTLE_NS * 1e-9 + (JUDGED + 2) * 2 / f_in
        time, values = self.simulate(code, f_in, AMPLITUDE, stop, 1 / (50 * f_in))
        state = lock_state(time, values[0], values[1], ratio=2, cycles=JUDGED)
        window = time >= time[-1] - JUDGED * 2 / f_in
        print(f"code {code} at {f_in / 1e9:.4f} GHz: locked {state.locked}, "
              f"ratio {state.period_ratio:.5f}, drift {state.drift_deg:.2f} deg, "
              f"vtune {values[5][window].mean():.3f} V", file=sys.stderr)
        with self.lock:
            self.probes[key] = (state, time, values)
        return state, time, values

    def locks(self, code, f_in):
        return self.probe(code, f_in)[0].locked

    def edge(self, code, inside, far, limit):
        return search_edge(lambda f: self.locks(code, f), inside, far, limit,
                           RESOLUTION_MHZ * 1e6, MARGIN_MHZ * 1e6)


def main():
    spot = corner()
    bench = Bench()
    print(f"ilfd bench at corner {spot['name']}", file=sys.stderr)

    # FREE-RUNNING FREQUENCY PER CODE
    with ThreadPoolExecutor(WORKERS) as pool:
        free = np.array(list(pool.map(bench.free_run, range(16))))
    dead = [code for code, value in enumerate(free) if np.isnan(value)]
    for code, value in enumerate(free):
        if code not in dead:
            print(f"free_run_code{code:02d}_ghz = {value / 1e9:.4f}")
    # A code that does not oscillate is a measured result, printed as a count.
    # The step figures then cover the longest run of live codes.
    print(f"dead_codes = {len(dead)}")
    if len(dead) == len(free):
        raise MeasureError("no DAC code oscillates")
    live = longest_live_run(free)
    if live.stop - live.start >= 2:
        step, below = smallest_step(free[live])
        below += live.start
        print(f"smallest step between codes {below} and {below + 1}"
              + (f", over codes {live.start} to {live.stop - 1}" if dead else ""), file=sys.stderr)
        print(f"dac_step_mhz_min = {step / 1e6:.2f}")
        print(f"dac_step_counts_min = {2 * step / (COUNT_MHZ * 1e6):.2f}")

    # CALIBRATION AT EACH HELD VCO FREQUENCY
    calibrated = []
    for offset in OFFSETS_GHZ:
        f_vco = (TARGET_GHZ + offset) * 1e9
        start = int(np.nanargmin(np.abs(free - f_vco / 2)))
        with ThreadPoolExecutor(WORKERS) as pool:
            first, last, code, tried = find_window(lambda c: bench.locks(c, f_vco), start, pool=pool)
        if code is None:
            raise MeasureError(f"no DAC code locks at {f_vco / 1e9:.3f} GHz (tried {sorted(tried)})")
        print(f"at {f_vco / 1e9:.3f} GHz the window is codes {first} to {last}, code {code}",
              file=sys.stderr)
        calibrated.append((f_vco, code, first, last))

    # LOCK EDGES OF EACH CALIBRATED CODE
    # The edges belong to the code, so a code found at several held frequencies
    # is searched once, from the first frequency it was found at.
    edges = {}
    for f_vco, code, _, _ in calibrated:
        if code in edges:
            continue
        with ThreadPoolExecutor(WORKERS) as pool:
            low = pool.submit(bench.edge, code, f_vco, (ROW_LOW_GHZ - SPAN_GHZ) * 1e9, ROW_LOW_GHZ * 1e9)
            high = pool.submit(bench.edge, code, f_vco, (ROW_HIGH_GHZ + SPAN_GHZ) * 1e9,
                               ROW_HIGH_GHZ * 1e9)
            low_edge, _, low_span = low.result()
            high_edge, _, high_span = high.result()
        print(f"code {code} locks from {low_edge / 1e9:.4f} to {high_edge / 1e9:.4f} GHz",
              file=sys.stderr)
        for name, at_span in (("lower", low_span), ("upper", high_span)):
            if at_span:
                print(f"the {name} edge of code {code} lies past the search span, "
                      f"so the span end is printed", file=sys.stderr)
        edges[code] = (low_edge, high_edge)
    lows = [edges[code][0] for _, code, _, _ in calibrated]
    highs = [edges[code][1] for _, code, _, _ in calibrated]

    # OPERATING POINT AT THE TARGET
    _, code, first, last = calibrated[OFFSETS_GHZ.index(0.0)]
    state, time, values = bench.probe(code, TARGET_GHZ * 1e9)
    if not state.locked:
        raise MeasureError("calibrated code does not lock at the target")
    window = time >= time[-1] - JUDGED * 2 / (TARGET_GHZ * 1e9)
    out = values[2][window]
    print(f"calibrated_code = {code}")
    print(f"window_codes = {last - first + 1}")
    low, high = worst_edges(lows, highs)
    print(f"lock_low_ghz = {low / 1e9:.4f}")
    print(f"lock_high_ghz = {high / 1e9:.4f}")
    print(f"out_cm_v = {out.mean():.3f}")
    print(f"out_swing_vpp = {out.max() - out.min():.3f}")
    print(f"current_ma = {-values[3][window].mean() * 1e3:.3f}")
    print(f"buf_current_ma = {-values[4][window].mean() * 1e3:.3f}")
    print(f"{bench.count} transient runs", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"ilfd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
