"""Closed transistor loop at N = 15.96 from preset codes, with the logic in d_cosim."""

import argparse
import resource
import shutil
import tomllib
from pathlib import Path

import numpy as np

from benches.loop_behavioural import (N_FRAC, RATIO_BITS, RATIO_FRAC, RATIO_INT, REVERSAL,
                                      compile_ctrl, cosim_reversals)
from sarild import lock, mash, measure, spice

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 10e-9
REF_EDGE = 100e-12          # 0-100% ramp of the reference source
SOURCE_OHMS = 50
BRIDGE_EDGE = 50e-12        # dac_bridge ramp into the ratio buffers
STEP = 6.25e-12             # 50 steps a VCO cycle
PRE_STOP = 100e-9          # run that places the reference phase
CYCLES = 10
RESET_END = 12.5e-9         # the logic's reset ends at 12.1 ns
RESET_WORDS = 8            # reset words 16 seen at most before the MASH starts
STEP_ERROR = 0.5e-9         # reference phase error at the start, ref early
LIMIT = 20e-12
WINDOW = 50
MASH_MEAN_CYCLES = 20000
CLOCK_LOAD = 100e-15

# The logic's own codes and controls stay on digital nodes here, because the
# bench drives the preset codes.
OUTPUTS = RATIO_BITS + [f"logic_band{bit}" for bit in range(3, -1, -1)] \
    + [f"logic_dac{bit}" for bit in range(3, -1, -1)] + ["logic_hold", "logic_vco_en"]


def presets(corner):
    table = tomllib.loads((ROOT / "benches" / "loop_presets.toml").read_text())
    if corner not in table:
        raise spice.SimulationError(f"no loop preset for corner {corner}")
    return table[corner]


def deck(image, preset, ref_delay, stop, release):
    cells = spice.kit_cells(folder=Path(image).parent)
    band = [(preset["band"] >> bit) & 1 for bit in range(4)]
    dac = [(preset["dac"] >> bit) & 1 for bit in range(4)]
    ratio_in = " ".join(f"ratio_in{bit}" for bit in range(4, -1, -1))
    codes = "\n".join([f"vband{bit} band{bit} 0 {{{band[bit]}*vdd}}" for bit in range(4)]
                      + [f"vdac{bit} dac{bit} 0 {{{dac[bit]}*vdd}}" for bit in range(4)])
    return f"""
.include {cells}
.include {ROOT}/spice/sarild.spice
.option method=trap

* SUPPLY AND REFERENCE
vsupply vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE} {REF_PERIOD})
rref ref_source ref_in {SOURCE_OHMS}

* PRESET CODES
{codes}
vhold hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)
ven en 0 {{vdd}}

* CLOCK GENERATOR
xchip ref_in {ratio_in} band3 band2 band1 band0 dac3 dac2 dac1 dac0 hold en ref_clk div_clk clk_out vdd 0 sarild
cload clk_out 0 {CLOCK_LOAD}

* LOGIC
* The reset needs a real falling edge. The logic's div_clk input is tied low,
* because no logic that reads it acts in this run and a divider output near
* mid-rail at the operating point keeps the event solution from settling.
vreset rst_n 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n 0 12n 0 12.1n {{vdd}})
vtie tie_low 0 0
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})
.model ctl d_cosim simulation="ivlng" sim_args=["{image}" "+ratio_int={RATIO_INT}" "+ratio_frac={RATIO_FRAC}" "+band={preset['band']}" "+dac={preset['dac']}"] delay=1e-12
abridge [ref_clk tie_low rst_n] [ref_d div_d rst_d] logic_in
actl [ref_d div_d rst_d] [{' '.join(OUTPUTS)}] null ctl
aratio [{' '.join(RATIO_BITS)}] [{ratio_in}] logic_out

* START
* hold keeps the detector reset, and a switch holds the pump node at its
* preset, until the release time, which falls just after a divider edge so
* that the reference edge comes first. ngspice finds this operating point by
* its ramped fallback, which drops .ic, hence the switch. A noiseless run
* also needs a kick to leave the balanced operating point of each tank.
vpreset preset 0 {preset["pump_v"]}
vrelease release 0 pwl(0 1 {release:.6e} 1 {release + 1e-12:.6e} 0)
spreset xchip.pump preset release 0 preset_switch
.model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)
ikick_vco xchip.tp xchip.tn pulse(0 2m 10p 20p 20p 200p 1)
ikick_ilfd xchip.ta xchip.tb pulse(0 2m 10p 20p 20p 400p 1)

.tran {STEP} {stop:.6e} 0 {STEP}
.control
run
write loop.raw v(ref_clk) v(div_clk) v(xchip.vctrl)
eprvcd ref_d {' '.join(RATIO_BITS)} > loop.vcd
.endc
"""


def simulate(folder, name, text):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, name, folder, tolerate=(REVERSAL,))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    reversals = cosim_reversals(log)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, reversals


def clock_edges(folder, vdd):
    time, vectors = spice.read_raw(folder / "loop.raw",
                                   ["v(ref_clk)", "v(div_clk)", "v(xchip.vctrl)"])
    refs = measure.crossings(time, vectors["v(ref_clk)"], vdd / 2)
    divs = measure.crossings(time, vectors["v(div_clk)"], vdd / 2)
    return refs, divs, time, vectors["v(xchip.vctrl)"]


def mash_phase(divs, after=RESET_END):
    """Phase that the logic's own words put on each divider edge after AFTER.

    The cycle lengths, in periods of the divider's input, must run through the
    reset word 16 into the MASH words from the cleared state. That pins each
    edge to its word, and a miscounted or missing edge raises. The phase is
    taken about the MASH's long-run mean, so the corrected error is the loop's
    own phase error.
    """
    period = REF_PERIOD / N_FRAC
    edges = divs[divs > after]
    if edges.size < 5:
        raise spice.SimulationError(
            f"only {edges.size} divider edges after {after * 1e9:g} ns: the divider chain does not run")
    lengths = np.rint(np.diff(edges) / period).astype(int)
    words = RATIO_INT + np.concatenate(([0], mash.offsets(RATIO_FRAC, MASH_MEAN_CYCLES)))
    # The integer word is written a few cycles before the fraction, so a
    # short run of bare integer words may come between the two.
    matches = []
    for bare in range(4):
        expected = np.concatenate((np.full(RESET_WORDS, 16), np.full(bare, RATIO_INT), words))
        for skip in range(RESET_WORDS):
            if np.array_equal(lengths, expected[skip:skip + lengths.size]):
                matches.append((bare, skip, expected))
    if len(matches) != 1:
        raise spice.SimulationError(
            f"divider cycle lengths {lengths[:16].tolist()} match the logic's words "
            f"{len(matches)} ways, not exactly one")
    bare, skip, expected = matches[0]
    first = RESET_WORDS + bare - skip
    if first >= edges.size - 1:
        raise spice.SimulationError("no MASH word reached the divider")
    phase = period * np.concatenate(([0.0], np.cumsum(expected[skip:skip + lengths.size] - N_FRAC)))
    whole = period * np.concatenate(([0.0], np.cumsum(words - N_FRAC)))
    return edges, phase - phase[first] - whole.mean(), first


def placement(folder, image, preset, vdd):
    """Reference delay and release time for the run on transistors.

    A first run with the loop held gives the divider edges, which the held
    loop does not move. The reference is then put STEP_ERROR ahead of its
    lock point, and the loop is released 2 ns after a divider edge.
    """
    nominal = 2e-9
    simulate(folder, "loop_place", deck(image, preset, nominal, PRE_STOP, PRE_STOP))
    shutil.move(folder / "loop.raw", folder / "loop_place.raw")
    time, vectors = spice.read_raw(folder / "loop_place.raw", ["v(ref_clk)", "v(div_clk)"])
    divs = measure.crossings(time, vectors["v(div_clk)"], vdd / 2)
    refs = measure.crossings(time, vectors["v(ref_clk)"], vdd / 2)
    if refs.size < 3:
        raise spice.SimulationError("no reference edges in the placing run")
    insertion = np.median((refs - nominal) % REF_PERIOD)
    edges, phase, first = mash_phase(divs)

    # The lock point has the reference early by the pump's static offset.
    clean = edges - phase
    angle = np.angle(np.mean(np.exp(2j * np.pi * clean / REF_PERIOD)))
    target = angle / (2 * np.pi) * REF_PERIOD - preset["static_offset_s"] - STEP_ERROR
    delay = (target - insertion) % REF_PERIOD + REF_PERIOD
    return delay, edges[first + 1] + 2e-9


def corrects(errors):
    """True when an error that starts late falls back toward zero, cycle on cycle.

    ERRORS are divider-late errors about the lock point. The fitted slope must
    be negative, and the last error below the first.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or not np.all(np.isfinite(errors)):
        raise lock.LockError("need three or more finite errors")
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    return bool(errors[0] > 0 and slope < 0 and errors[-1] < errors[0])


def ten_cycles(folder, vdd, release, preset):
    """Right count and sign of correction over the ten cycles after release."""
    refs, divs, time, vctrl = clock_edges(folder, vdd)
    edges, phase, _ = mash_phase(divs)
    after = edges > release
    refs = refs[refs > release - 1e-9]
    times, errors = lock.phase_errors(refs, edges[after], REF_PERIOD)
    corrected = errors - phase[after]
    count = int(times.size)
    if count < CYCLES:
        raise spice.SimulationError(f"only {count} reference cycles compared after release")
    corrected = corrected[:CYCLES] - preset["static_offset_s"]
    right_sign = corrects(corrected)
    step = vctrl[time > times[CYCLES - 1]][:1].mean() - preset["pump_v"]
    return {"cycles": count, "count_ok": 1, "initial_error_ps": corrected[0] * 1e12,
            "final_error_ps": corrected[-1] * 1e12, "correction_ps": (corrected[0] - corrected[-1]) * 1e12,
            "correction_right_sign": int(right_sign), "vctrl_step_mv": step * 1e3}, \
        (times[:CYCLES], corrected, time, vctrl)


def plot(folder, corner, transistor):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, corrected, time, vctrl = transistor
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(times * 1e9, corrected * 1e12, "o-", lw=0.9, ms=3)
    top.axhline(0, color="k", lw=0.5, ls=":")
    top.set_ylabel("error from lock point (ps)")
    keep = time > times[0] - 20e-9
    bottom.plot(time[keep] * 1e9, vctrl[keep], lw=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    figure.suptitle(f"Transistor loop, ten cycles after release, N = {N_FRAC:.2f}, {corner} (schematic)",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / f"lock_{corner}.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors-only", action="store_true", help="skip the settling run")
    options = parser.parse_args()
    spot = spice.corner()
    preset = presets(spot["name"])
    folder = spice.workdir("loop")

    # SETTLING RUN
    settled = 1
    if not options.transistors_only:
        from benches.loop_behavioural import settle
        figures = settle(spot["name"])
        for name, value in figures.items():
            print(f"settle_{name} = {value}")
        settled = int(figures["locked"])

    # TEN CYCLES ON TRANSISTORS
    image = compile_ctrl(folder, "loop_ctrl")
    delay, release = placement(folder, image, preset, spot["vdd"])
    print(f"reference delay {delay * 1e9:.3f} ns, release at {release * 1e9:.3f} ns")
    stop = release + (CYCLES + 1) * REF_PERIOD
    cpu, reversals = simulate(folder, "loop", deck(image, preset, delay, stop, release))
    figures, traces = ten_cycles(folder, spot["vdd"], release, preset)
    for name, value in figures.items():
        print(f"transistor_{name} = {value:.6g}")
    print(f"transistor_cpu_s = {cpu:.0f}")
    print(f"transistor_cosim_reversals = {len(reversals)}")
    plot(folder, spot["name"], traces)

    locked = settled and figures["count_ok"] and figures["correction_right_sign"]
    print(f"locked = {int(locked)}")


if __name__ == "__main__":
    main()
