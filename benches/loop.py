"""Closed transistor loop at N = 15.96 from preset codes, with the logic in d_cosim."""

import argparse
import re
import resource
import shutil
import tomllib
from pathlib import Path

import numpy as np

from benches.loop_behavioural import RATIO_BITS, RATIO_FRAC, RATIO_INT, N_FRAC, compile_ctrl
from sarild import lock, mash, measure, spice

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 10e-9
REF_EDGE = 100e-12          # 0-100% ramp of the reference source
SOURCE_OHMS = 50
BRIDGE_EDGE = 50e-12        # dac_bridge ramp into the ratio buffers
STEP = 6.25e-12             # 50 steps a VCO cycle
PRE_STOP = 120e-9           # run that places the reference phase
SETUP_END = 45e-9           # register writes and the first MASH words are done by then
STEP_ERROR = 0.5e-9         # reference phase error at the start, ref early
LIMIT = 20e-12
WINDOW = 50
MASH_MEAN_CYCLES = 20000
CLOCK_LOAD = 100e-15
REVERSAL = r"time reversal .* in Icarus"

# The logic's own codes and controls stay on digital nodes here, because the
# bench drives the preset codes.
OUTPUTS = RATIO_BITS + [f"logic_band{bit}" for bit in range(3, -1, -1)] \
    + [f"logic_dac{bit}" for bit in range(3, -1, -1)] + ["logic_hold", "logic_vco_en"]


def presets(corner):
    table = tomllib.loads((ROOT / "benches" / "loop_presets.toml").read_text())
    if corner not in table:
        raise spice.SimulationError(f"no loop preset for corner {corner}")
    return table[corner]


def deck(image, preset, ref_delay, stop, start=None):
    """The loop deck. Without START it is the operating-point deck: no logic,
    ratio held at its reset word, and a single short step.
    """
    cells = spice.kit_cells(folder=Path(image).parent)
    band = [(preset["band"] >> bit) & 1 for bit in range(4)]
    dac = [(preset["dac"] >> bit) & 1 for bit in range(4)]
    ratio_in = " ".join(f"ratio_in{bit}" for bit in range(4, -1, -1))
    codes = "\n".join([f"vband{bit} band{bit} 0 {{{band[bit]}*vdd}}" for bit in range(4)]
                      + [f"vdac{bit} dac{bit} 0 {{{dac[bit]}*vdd}}" for bit in range(4)])
    pump = preset["pump_v"]
    text = f"""
.include {cells}
.include {ROOT}/spice/sarild.spice
.option method=trap

* SUPPLY AND REFERENCE
vsupply vdd 0 {{vdd}}
vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE} {REF_PERIOD})
rref ref_source ref_in {SOURCE_OHMS}

* PRESET CODES
{codes}
vhold hold 0 0
ven en 0 {{vdd}}

* CLOCK GENERATOR
xchip ref_in {ratio_in} band3 band2 band1 band0 dac3 dac2 dac1 dac0 hold en ref_clk div_clk clk_out vdd 0 sarild
cload clk_out 0 {CLOCK_LOAD}
"""
    if start is None:
        # The reset word 16 on the ratio pins, and the pump node preset.
        return text + f"""
{chr(10).join(f"vratio{bit} ratio_in{bit} 0 {{{int(bit == 4)}*vdd}}" for bit in range(5))}
.ic v(xchip.pump)={pump} v(xchip.vctrl)={pump}
.tran 1e-12 1e-12
.control
run
write loop_op.raw
.endc
"""
    return text + f"""
* LOGIC
vreset rst_n 0 pwl(0 0 0.5n 0 0.6n {{vdd}})
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})
.model ctl d_cosim simulation="ivlng" sim_args=["{image}" "+ratio_int={RATIO_INT}" "+ratio_frac={RATIO_FRAC}" "+band={preset['band']}" "+dac={preset['dac']}"] delay=1e-12
abridge [ref_clk div_clk rst_n] [ref_d div_d rst_d] logic_in
actl [ref_d div_d rst_d] [{' '.join(OUTPUTS)}] null ctl
aratio [{' '.join(RATIO_BITS)}] [{ratio_in}] logic_out

* START
* The logic's event nodes stop ngspice's own operating point, so the run
* starts from the one found without them. A noiseless run needs a kick to
* leave the balanced operating point of each tank.
{start}
ikick_vco xchip.tp xchip.tn pulse(0 2m 10p 20p 20p 200p 1)
ikick_ilfd xchip.ta xchip.tb pulse(0 2m 10p 20p 20p 400p 1)

.tran {STEP} {stop:.6e} 0 {STEP} uic
.control
run
write loop.raw v(ref_clk) v(div_clk) v(xchip.vctrl)
eprvcd ref_d div_d {' '.join(RATIO_BITS)} > loop.vcd
.endc
"""


def operating_point(folder, image, preset):
    """.ic lines for every node, from a run of the loop without its logic."""
    simulate(folder, "loop_op", deck(image, preset, 2e-9, 0))
    blob = (folder / "loop_op.raw")
    header = blob.read_bytes().split(b"Binary:")[0].decode("latin-1")
    names = [line.split()[1] for line in header.splitlines()
             if line.startswith("\t") and len(line.split()) == 3 and line.split()[2] == "voltage"]
    # Nodes that a source drives take no initial condition: under uic it
    # would fight the source, and a bridge's output branch goes singular.
    outside = ("v(ref_clk)", "v(div_clk)", "v(clk_out)")
    names = [name for name in names if "#" not in name
             and (name.startswith("v(xchip.") or name in outside)]
    _, values = spice.read_raw(blob, names)
    # ngspice falls back to a ramped operating point here, which drops .ic, so
    # the filter is preset in the list itself.
    filter_nodes = ("v(xchip.pump)", "v(xchip.vctrl)", "v(xchip.xlpf.c1top)",
                    "v(xchip.xlpf.xr1.", "v(xchip.xlpf.xr3.")
    start = {name: preset["pump_v"] if name.startswith(filter_nodes) else values[name][0]
             for name in names}
    lines = [f"+ {name}={value:.6g}" for name, value in start.items()]
    return ".ic " + lines[0][2:] + "\n" + "\n".join(lines[1:])


def simulate(folder, name, text):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(text, name, folder, tolerate=(REVERSAL,))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    reversals = []
    for line in log.splitlines():
        found = re.search(r"time reversal \(([-+.eE\d]+)->([-+.eE\d]+)\)", line)
        if found:
            reversals.append(float(found.group(1)) - float(found.group(2)))
    if reversals and max(reversals) > 20e-12:
        raise spice.SimulationError(f"Icarus time reversal of {max(reversals) * 1e12:.1f} ps")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, reversals


def clock_edges(folder, vdd):
    time, vectors = spice.read_raw(folder / "loop.raw",
                                   ["v(ref_clk)", "v(div_clk)", "v(xchip.vctrl)"])
    refs = measure.crossings(time, vectors["v(ref_clk)"], vdd / 2)
    divs = measure.crossings(time, vectors["v(div_clk)"], vdd / 2)
    return refs, divs, time, vectors["v(xchip.vctrl)"]


def mash_phase(divs, start):
    """MASH quantisation phase at each divider edge after START, about its long-run mean.

    The cycle lengths, in periods of the divider's input, must follow the MASH
    word sequence from its cleared state, which pins each edge to its word. A
    miscounted or missing edge raises.
    """
    period = REF_PERIOD / N_FRAC
    edges = divs[divs > start]
    lengths = np.rint(np.diff(edges) / period).astype(int)
    words = RATIO_INT + mash.offsets(RATIO_FRAC, MASH_MEAN_CYCLES)
    for step in range(32):
        if np.array_equal(lengths, words[step:step + lengths.size]):
            break
    else:
        raise spice.SimulationError(
            f"divider cycle lengths do not follow the MASH: {lengths[:12].tolist()}")
    phase = mash.quantisation_phase(words[step:] - RATIO_INT, RATIO_FRAC, period)
    whole = mash.quantisation_phase(words - RATIO_INT, RATIO_FRAC, period)
    return edges, phase[:edges.size] - (whole[step:].mean() - whole[step])


def reference_delay(folder, image, preset, vdd, start):
    """Reference delay that puts the reference STEP_ERROR ahead of its lock point."""
    nominal = 2e-9
    simulate(folder, "loop_place", deck(image, preset, nominal, PRE_STOP, start))
    shutil.move(folder / "loop.raw", folder / "loop_place.raw")
    time, vectors = spice.read_raw(folder / "loop_place.raw", ["v(ref_clk)", "v(div_clk)"])
    divs = measure.crossings(time, vectors["v(div_clk)"], vdd / 2)
    refs = measure.crossings(time, vectors["v(ref_clk)"], vdd / 2)
    if refs.size < 3:
        raise spice.SimulationError("no reference edges in the placing run")
    insertion = np.median((refs - nominal) % REF_PERIOD)
    edges, phase = mash_phase(divs, SETUP_END)
    if edges.size < 3:
        raise spice.SimulationError(f"only {edges.size} divider edges in the placing run")
    # The lock point has the reference early by the pump's static offset.
    clean = edges - phase
    angle = np.angle(np.mean(np.exp(2j * np.pi * clean / REF_PERIOD)))
    target = angle / (2 * np.pi) * REF_PERIOD - preset["static_offset_s"] - STEP_ERROR
    return (target - insertion) % REF_PERIOD + REF_PERIOD


def analyse(folder, vdd, stop, cpu, reversals, corner):
    refs, divs, time, vctrl = clock_edges(folder, vdd)
    edges, phase = mash_phase(divs, SETUP_END)
    print(f"divider edges checked against the MASH words: {edges.size}")
    try:
        times, errors = lock.phase_errors(refs, edges, REF_PERIOD)
        corrected = errors - phase
        offset = corrected[-WINDOW:].mean()
        locked = lock.is_locked(corrected, WINDOW, LIMIT, offset)
    except lock.LockError as error:
        print(f"not locked: {error}")
        locked, times, corrected, offset = False, None, None, None
    print(f"locked = {int(locked)}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"cosim_reversals = {len(reversals)}")
    if times is None:
        return
    print(f"initial_error_ps = {(corrected[0] - offset) * 1e12:.1f}")
    print(f"phase_offset_ps = {offset * 1e12:.1f}")
    print(f"final_error_ps = {np.abs(corrected[-WINDOW:] - offset).max() * 1e12:.2f}")
    if locked:
        print(f"settle_us = {lock.settle_time(times, corrected, LIMIT, offset) * 1e6:.3f}")
    print(f"vctrl_final_v = {vctrl[time > times[-WINDOW]].mean():.4f}")
    plot(folder, times, errors, corrected, offset, time, vctrl, corner)


def plot(folder, times, errors, corrected, offset, time, vctrl, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(times * 1e6, errors * 1e12, lw=0.6, color="0.6", label="div - ref")
    top.plot(times * 1e6, corrected * 1e12, lw=0.9, label="less MASH phase")
    for bound in (offset - LIMIT, offset + LIMIT):
        top.axhline(bound * 1e12, color="k", lw=0.5, ls=":")
    top.set_ylabel("phase error (ps)")
    top.legend(fontsize=7)
    keep = slice(None, None, max(1, time.size // 20000))
    bottom.plot(time[keep] * 1e6, vctrl[keep], lw=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"Transistor loop, N = {N_FRAC:.2f}, {corner} (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(folder / f"lock_{corner}.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop-us", type=float, help="run length, default from the preset table")
    options = parser.parse_args()
    spot = spice.corner()
    preset = presets(spot["name"])
    stop = (options.stop_us or preset["stop_us"]) * 1e-6
    folder = spice.workdir("loop")
    image = compile_ctrl(folder, "loop_ctrl")

    start = operating_point(folder, image, preset)
    delay = reference_delay(folder, image, preset, spot["vdd"], start)
    print(f"reference delay {delay * 1e9:.3f} ns")
    cpu, reversals = simulate(folder, "loop", deck(image, preset, delay, stop, start))
    analyse(folder, spot["vdd"], stop, cpu, reversals, spot["name"])


if __name__ == "__main__":
    main()
