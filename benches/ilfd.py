"""ILFD bench: free-running frequency per DAC code, calibration and lock edges."""

import itertools
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sarild.ilfd import bisect_edge, find_window, lock_state, smallest_step, worst_edges
from sarild.measure import MeasureError, frequency
from sarild.spice import SimulationError, corner, read_wrdata, run, workdir

# SETUP
TANK_NH = 6.76  # each half of the centre-tapped tank coil
WIDENING_NH = 20.0  # drain and source coils of the injection device
LOAD_FF = 20  # CML2CMOS input pair
AMPLITUDE = 0.35  # VCO swing at the buffer input, per side
COUNT_MHZ = 12.5  # one calibration count at the VCO
TARGET_GHZ = 3.192
OFFSETS_GHZ = (-0.030, 0.0, 0.030)
SPAN_GHZ = 0.16  # first bisection interval, 5 MHz after 5 steps
STEPS = 5
JUDGED = 50  # output cycles judged for lock
SETTLE_NS = 70
FREE_NS = 40
WORKERS = 2


def deck(code, f_in, amplitude, stop, step):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return f"""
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
XLA ta 0 coil l={TANK_NH}n f=1.6e9 q=10
XLB tb 0 coil l={TANK_NH}n f=1.6e9 q=10
XLD td vtune coil l={WIDENING_NH}n f=1.6e9 q=10
XLS ts vtune coil l={WIDENING_NH}n f=1.6e9 q=10
CLP outp 0 {LOAD_FF}f
CLN outn 0 {LOAD_FF}f

* Starts the tank off its balance point, since the operating point is symmetric.
IKICK 0 ta pulse(0 5m 0 10p 10p 300p 1)

.option method=trap
.tran {step} {stop} 0 {step}
.control
run
wrdata waves.txt v(outp)-v(outn) v(sp)-v(sn) v(outp) i(VDDI) i(VDDB)
.endc
"""


class Bench:
    def __init__(self):
        self.folder = workdir("ilfd")
        self.serial = itertools.count(1)
        self.count = 0

    def simulate(self, code, f_in, amplitude, stop, step):
        number = next(self.serial)
        self.count = max(self.count, number)
        name = f"ilfd_{number:03d}_c{code:02d}_{f_in / 1e6:.0f}"
        sub = self.folder / name
        sub.mkdir(exist_ok=True)
        text = deck(code, f_in, amplitude, stop, step).replace("waves.txt", f"{name}.txt")
        run(text, name, sub)
        time, values = read_wrdata(sub / f"{name}.txt", 5)
        return time, values

    def free_run(self, code):
        f_out_max = 2.0e9
        time, values = self.simulate(code, 3.2e9, 0.0, FREE_NS * 1e-9, 1 / (50 * f_out_max))
        return frequency(time, values[0], 0.0, start=FREE_NS * 1e-9 / 2)

    def probe(self, code, f_in):
        stop = SETTLE_NS * 1e-9 + (JUDGED + 2) * 2 / f_in
        time, values = self.simulate(code, f_in, AMPLITUDE, stop, 1 / (50 * f_in))
        state = lock_state(time, values[0], values[1], ratio=2, cycles=JUDGED)
        print(f"code {code} at {f_in / 1e9:.4f} GHz: locked {state.locked}, "
              f"ratio {state.period_ratio:.5f}, drift {state.drift_deg:.2f} deg", file=sys.stderr)
        return state, time, values

    def locks(self, code, f_in):
        return self.probe(code, f_in)[0].locked


def main():
    spot = corner()
    bench = Bench()
    print(f"ilfd bench at corner {spot['name']}", file=sys.stderr)

    # FREE-RUNNING FREQUENCY PER CODE
    with ThreadPoolExecutor(WORKERS) as pool:
        free = np.array(list(pool.map(bench.free_run, range(16))))
    for code, value in enumerate(free):
        print(f"free_run_code{code:02d}_ghz = {value / 1e9:.4f}")
    step, below = smallest_step(free)
    print(f"smallest step between codes {below} and {below + 1}", file=sys.stderr)
    print(f"dac_step_mhz_min = {step / 1e6:.2f}")
    print(f"dac_step_counts_min = {2 * step / (COUNT_MHZ * 1e6):.2f}")

    # CALIBRATION AND EDGES AT EACH HELD VCO FREQUENCY
    lows, highs = [], []
    for offset in OFFSETS_GHZ:
        f_vco = (TARGET_GHZ + offset) * 1e9
        start = int(np.argmin(np.abs(free - f_vco / 2)))
        with ThreadPoolExecutor(WORKERS) as pool:
            first, last, code, tried = find_window(lambda c: bench.locks(c, f_vco), start, pool=pool)
        if code is None:
            raise MeasureError(f"no DAC code locks at {f_vco / 1e9:.3f} GHz (tried {sorted(tried)})")
        print(f"at {f_vco / 1e9:.3f} GHz the window is codes {first} to {last}, code {code}",
              file=sys.stderr)
        with ThreadPoolExecutor(WORKERS) as pool:
            low = pool.submit(bisect_edge, lambda f: bench.locks(code, f), f_vco,
                              f_vco - SPAN_GHZ * 1e9, STEPS)
            high = pool.submit(bisect_edge, lambda f: bench.locks(code, f), f_vco,
                               f_vco + SPAN_GHZ * 1e9, STEPS)
            low_edge, high_edge = low.result()[0], high.result()[0]
        print(f"at {f_vco / 1e9:.3f} GHz code {code} locks from {low_edge / 1e9:.4f} "
              f"to {high_edge / 1e9:.4f} GHz", file=sys.stderr)
        lows.append(low_edge)
        highs.append(high_edge)
        if offset == 0.0:
            target = (code, first, last)

    # OPERATING POINT AT THE TARGET
    code, first, last = target
    state, time, values = bench.probe(code, TARGET_GHZ * 1e9)
    if not state.locked:
        raise MeasureError("calibrated code does not lock at the target on the rerun")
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
