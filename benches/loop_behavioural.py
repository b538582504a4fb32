import argparse
import re
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from sarild import lock, loopfit, mash, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/mash3.sv", "rtl/regs.sv", "rtl/sarild_ctrl.sv", "benches/loop_ctrl.sv"]

REF_PERIOD = 10e-9
REF_EDGE = 100e-12      # 0-100% ramp of the reference
REF_DELAY = 1e-9
RESET_END = 12.05e-9    # rst_n crosses mid-swing
SETUP_WRITES = 3        # register writes before the wrapper releases hold
BRIDGE_EDGE = 50e-12    # dac_bridge ramp on the logic outputs
COSIM_DELAY = 1e-12
RATIO_INT = 15
RATIO_FRAC = mash.fraction_word(0.96)
N_FRAC = RATIO_INT + RATIO_FRAC / mash.MODULUS
OUTPUT_PERIOD = REF_PERIOD / N_FRAC    # behavioural VCO at its preset
STOP = 3.5e-6
STEP_ERROR = 0.5e-9     # reference early of its lock point at the start
PLACE_TOLERANCE = 20e-12
LIMIT = 20e-12
WINDOW = 50
REVERSAL = r"time reversal .* in Icarus"

RATIO_BITS = [f"ratio{bit}" for bit in range(4, -1, -1)]
OUTPUTS = RATIO_BITS + [f"band{bit}" for bit in range(3, -1, -1)] \
    + [f"dac{bit}" for bit in range(3, -1, -1)] + ["hold_d", "vco_en_d"]


def compile_ctrl(folder, top):
    """Compile the wrapper with the RTL into an Icarus image in FOLDER."""
    image = Path(folder) / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image),
                    *[str(ROOT / name) for name in RTL]], check=True)
    return image


def fit(corner):
    path = ROOT / "benches" / f"loop_fit_{corner}.toml"
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no fit for corner {corner}")
    return tomllib.loads(path.read_text())


def reference_edges(count, ref_delay=REF_DELAY):
    """Mid-swing rising times of the reference source."""
    return ref_delay + REF_EDGE / 2 + REF_PERIOD * np.arange(count)


def release_edge(ref_delay):
    """Mid-swing time of the first reference rise that sees hold low.

    The wrapper writes one register on each falling edge after reset and
    releases hold on the next falling edge.
    """
    falls = ref_delay + REF_PERIOD / 2 + REF_EDGE / 2 + REF_PERIOD * np.arange(SETUP_WRITES + 3)
    return falls[falls > RESET_END][SETUP_WRITES] + REF_PERIOD / 2


def common_lines(image, plusargs, ref_delay=REF_DELAY):
    args = " ".join(f'"+{name}={value}"' for name, value in plusargs.items())
    return f"""
vsupply vdd 0 {{vdd}}
vref ref 0 pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE} {REF_PERIOD})
vreset rst_n 0 pwl(0 {{vdd}} 0.5n {{vdd}} 0.6n 0 12n 0 12.1n {{vdd}})
.model logic_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={BRIDGE_EDGE} t_fall={BRIDGE_EDGE})
.model ctl d_cosim simulation="ivlng" sim_args=["{image}" {args}] delay=1e-12
"""


def ratio_sequence(changes, at):
    return lock.bus_value(changes, RATIO_BITS, at)


def mash_words(count):
    """Offsets of the cleared MASH and then after each of its steps."""
    return np.concatenate(([0], mash.offsets(RATIO_FRAC, count - 1)))


def match_mash(ratios, label):
    """(s, k) such that ratios[s:] is the MASH word sequence from its step k on."""
    expected = RATIO_INT + mash_words(ratios.size + 32)
    for skip in range(17):
        for step in range(17):
            seen = ratios[skip:]
            if seen.size >= 16 and np.array_equal(seen, expected[step:step + seen.size]):
                return skip, step
    raise spice.SimulationError(f"{label}: ratio sequence does not follow sarild/mash.py")


# LINK CHECK
def link():
    folder = spice.workdir("loop_link")
    image = compile_ctrl(folder, "loop_ctrl")
    cycles = 40
    band, dac = 5, 11
    deck = common_lines(image, {"ratio_int": RATIO_INT, "ratio_frac": RATIO_FRAC,
                                "band": band, "dac": dac}) + f"""
vdiv div 0 0
abridge [ref div rst_n] [ref_d div_d rst_d] logic_in
actl [ref_d div_d rst_d] [{' '.join(OUTPUTS)}] null ctl
aout [{' '.join(OUTPUTS)}] [{' '.join('a_' + name for name in OUTPUTS)}] logic_out
.tran 10p {cycles * REF_PERIOD} 0 20p
.control
run
eprvcd ref_d {' '.join(OUTPUTS)} > link.vcd
meas tran ratio_analog find v(a_ratio0) at={(cycles - 0.5) * REF_PERIOD + REF_DELAY}
.endc
"""
    log = spice.run(deck, "link", folder)
    changes = lock.read_vcd(folder / "link.vcd")
    refs = lock.rising_edges(changes, "ref_d")
    ratios = ratio_sequence(changes, refs)
    print("ratio at each reference edge:", " ".join(str(value) for value in ratios))
    defined = {name: changes[name][1][-1] for name in OUTPUTS}
    if any(value not in "01" for value in defined.values()):
        raise spice.SimulationError(f"undefined output after reset: {defined}")
    codes = (lock.bus_value(changes, [f"band{bit}" for bit in range(3, -1, -1)], refs[-1:])[0],
             lock.bus_value(changes, [f"dac{bit}" for bit in range(3, -1, -1)], refs[-1:])[0])
    print("band, dac, hold, vco_en at the end:", *codes, defined["hold_d"], defined["vco_en_d"])
    if codes != (band, dac) or defined["hold_d"] != "0" or defined["vco_en_d"] != "1":
        raise spice.SimulationError("link: codes or controls differ from the setup")
    mash_start, step = match_mash(ratios, "link")
    if step != 0:
        raise spice.SimulationError("link: the MASH did not start from its cleared state")
    if not any(line.split()[:2] == ["ratio_analog", "="] for line in log.splitlines()):
        raise spice.SimulationError("link: analog ratio bit not measured")
    print(f"link_cycles = {ratios.size}")
    print(f"link_mash_start_cycle = {mash_start}")


# CLOSED LOOP
def block(name, stand_in, transistors):
    """The transistor block when spice/NAME.spice exists, else its stand-in."""
    return name if transistors and (ROOT / "spice" / f"{name}.spice").is_file() else stand_in


def preset_voltage(params):
    vco = params["vco"]
    return vco["v0"] + (2 * N_FRAC / REF_PERIOD - vco["f0"]) / vco["kvco"]


def mash_phase_mean(cycles):
    """Mean MASH phase over CYCLES divider cycles from the cleared state."""
    words = mash_words(cycles)
    return mash.quantisation_phase(words[:cycles - 1], RATIO_FRAC, OUTPUT_PERIOD).mean()


def placement(params, stop):
    """Reference delay, arming wait and planned first error.

    The first divider edge must lag its reference by the static offset plus
    STEP_ERROR once the MASH phase is taken out. The d_osc output starts low
    with init_phase 0, so its rising edges sit at (k + 1/2) periods while vctrl
    holds its preset. The arming wait puts the armed time half a VCO period
    before the chosen edge, so that rounding in Icarus cannot pick another one.
    """
    period = OUTPUT_PERIOD
    cycles = int((stop - release_edge(REF_DELAY)) / REF_PERIOD)
    planned = params["pump"]["static_offset"] + STEP_ERROR - mash_phase_mean(cycles)
    gap = planned - params["mmd"]["delay"] - BRIDGE_EDGE / 2 - COSIM_DELAY
    wait = gap - period / 2
    if wait <= 0:
        raise spice.SimulationError(f"first divider edge can't be placed {planned * 1e12:.0f} ps late")
    nominal = release_edge(REF_DELAY)
    release = loopfit.place_reference(period / 2, period, gap, nominal)
    return REF_DELAY + release - nominal, wait, planned


def loop_deck(image, params, ref_delay, wait, stop, transistors, max_step):
    vco, flt, pfd_fit = params["vco"], params["filter"], params["pfd"]
    preset = preset_voltage(params)
    plusargs = {"ratio_int": RATIO_INT, "ratio_frac": RATIO_FRAC,
                "mmd_delay_ps": round(params["mmd"]["delay"] * 1e12),
                "start_ps": round(wait * 1e12)}
    pfd = block("pfd", "behavioural_pfd", transistors)
    cp = block("cp", "behavioural_cp", transistors)
    lpf = block("lpf", "behavioural_lpf", transistors)
    use_bias = block("bias", None, transistors) is not None
    print("blocks:", pfd, cp, lpf, "bias" if use_bias else "ideal 50 uA into ib")
    pfd_params = f"treset={pfd_fit['reset_delay']} vsupply={{vdd}}" if pfd != "pfd" else ""
    cp_params = f"icp={params['pump']['icp']}" if cp != "cp" else ""
    lpf_params = " ".join(f"{key}={flt[key]}" for key in ("r1", "c1", "c2", "r3", "c3")) \
        if lpf != "lpf" else ""
    bias = ("xbias vdd 0 vdd ib_vco ib_buf ib_ilfd ib_cml ib_cp bias" if use_bias
            else "iib vdd ib_cp dc 50e-6")
    vdd = spice.corner()["vdd"]

    return common_lines(image, plusargs, ref_delay) + f"""
.include {ROOT}/models/behavioural.spice
.option method=trap

* LOGIC AND DIVIDER
abridge [ref rst_n] [ref_d rst_d] logic_in
actl [ref_d vco_d rst_d] [{' '.join(OUTPUTS)} div_d] null ctl
aout [hold_d div_d] [hold div] logic_out

* LOOP
xvco vctrl vco_d behavioural_vco f0={vco['f0']} kvco={vco['kvco']} v0={vco['v0']}
xpfd ref div hold up upb dn dnb vdd 0 {pfd} {pfd_params}
xcp up upb dn dnb pump ib_cp vdd 0 {cp} {cp_params}
xlpf pump vctrl filter_hold vdd 0 {lpf} {lpf_params}
vfilter_hold filter_hold 0 0
{bias}

* PRESET
* The filter's own hold would pull the pump node to vdd/2, so it stays off and
* the bench holds the node at its preset while the logic holds the PFD. The
* pump's offset sink flows from vpreset until the divider starts. The bias is
* enabled from the operating point to avoid its start-up.
vpreset preset 0 {preset:.6f}
spreset pump preset hold 0 preset_switch
.model preset_switch sw(vt={vdd / 2:.4f} vh=0.1 ron=1 roff=1e12)
.ic v(pump)={preset:.6f} v(vctrl)={preset:.6f}

.tran 1n {stop:.6e} 0 {max_step:.4e}
.control
run
eprvcd ref_d div_d hold_d {' '.join(RATIO_BITS)} > settle.vcd
meas tran div_last when v(div)={vdd / 2:.4f} rise=last
meas tran ref_last when v(ref)={vdd / 2:.4f} rise=last
let last_gap = div_last - ref_last
set numdgt=10
print last_gap
linearize v(vctrl) v(pump)
wrdata settle_vctrl.dat v(vctrl) v(pump)
.endc
"""


def settle(corner_name, stop=STOP, transistors=True, max_step=OUTPUT_PERIOD / 50):
    """Settling run of the loop from its preset, at the corner that signoff set.

    Returns the figures as a dict. settle_us is left out when the loop did not
    lock. Simulation errors raise, except Icarus time reversals under 20 ps.
    """
    spot = spice.corner()
    if corner_name != spot["name"]:
        raise spice.SimulationError(f"settle at {corner_name} asked while the corner is {spot['name']}")
    params = fit(corner_name)
    folder = spice.workdir(f"loop_settle_{corner_name}" + ("" if transistors else "_stand_in")) / "settle"
    folder.mkdir(exist_ok=True)
    image = compile_ctrl(folder, "loop_ctrl_mmd")
    ref_delay, wait, planned = placement(params, stop)
    print(f"reference delay {ref_delay * 1e9:.4f} ns, arming wait {wait * 1e12:.0f} ps")
    deck = loop_deck(image, params, ref_delay, wait, stop, transistors, max_step)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spice.run(deck, "settle", folder, tolerate=(REVERSAL,))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    reversals = cosim_reversals(log)

    figures = analyse(folder, log, params, ref_delay, planned, stop, corner_name)
    figures["cpu_s"] = round(cpu, 1)
    figures["cosim_reversals"] = len(reversals)
    if reversals:
        figures["cosim_reversal_max_ps"] = round(max(reversals) * 1e12, 2)
    return figures


def cosim_reversals(log):
    """Sizes of the Icarus time reversals in LOG.

    A rejected analog step after d_cosim has advanced makes the shim report a
    time reversal and carry on. Reversals far below a VCO period are accepted
    here, because the ratio and edge checks catch a miscounted edge.
    """
    sizes = []
    for line in log.splitlines():
        if not re.search(REVERSAL, line):
            continue
        found = re.search(r"time reversal \(([-+.eE\d]+)->([-+.eE\d]+)\)", line)
        if not found:
            raise spice.SimulationError(f"unreadable time reversal: {line}")
        sizes.append(float(found.group(1)) - float(found.group(2)))
    if sizes and max(sizes) > 20e-12:
        raise spice.SimulationError(f"Icarus time reversal of {max(sizes) * 1e12:.1f} ps")
    return sizes


def analyse(folder, log, params, ref_delay, planned, stop, corner):
    # EDGES AT THE PFD
    # A divider edge reaches mid-swing half a bridge ramp after its event.
    changes = lock.read_vcd(folder / "settle.vcd")
    div_edges = lock.rising_edges(changes, "div_d") + BRIDGE_EDGE / 2
    refs = reference_edges(int(stop / REF_PERIOD) + 1, ref_delay)
    times, errors = lock.phase_errors(refs[refs < stop], div_edges, REF_PERIOD)
    # The gap is printed on its own, because a measured time keeps only 10 ps
    # of resolution at some microseconds.
    found = [line for line in log.splitlines() if line.split()[:2] == ["last_gap", "="]]
    if not found:
        raise spice.SimulationError("last edge pair not measured")
    analog_error = float(found[-1].split()[2])
    if abs(analog_error - errors[-1]) > 2e-12:
        raise spice.SimulationError(
            f"last edge pair: analog {analog_error:.4g} s against events {errors[-1]:.4g} s")
    if abs(errors[0] - planned) > PLACE_TOLERANCE:
        raise spice.SimulationError(
            f"first edge pair {errors[0] * 1e12:.1f} ps where {planned * 1e12:.1f} ps was placed")

    # MASH CORRECTION
    # The MMD samples ratio on the VCO edge that raises div_clk.
    events = lock.rising_edges(changes, "div_d") - params["mmd"]["delay"]
    ratios = ratio_sequence(changes, events)
    skip, step = match_mash(ratios, "loop")
    if skip != 0 or step != 0:
        raise spice.SimulationError(f"loop: divider starts at MASH step {step} after {skip} cycles")
    offsets = mash_words(ratios.size)
    corrected = lock.corrected_errors(errors, offsets, RATIO_FRAC, OUTPUT_PERIOD)
    jump = np.abs(np.diff(corrected)).max()
    if jump > 0.5 * OUTPUT_PERIOD:
        raise spice.SimulationError(f"corrected error jumps {jump * 1e12:.0f} ps (edge miscounted)")

    # JUDGEMENT
    # The pump's offset current sets a static phase offset by design, so the
    # error is judged about its mean over the last window.
    scale, (vctrl, _) = spice.read_wrdata(folder / "settle_vctrl.dat", 2)
    last = corrected[-WINDOW:]
    offset = last.mean()
    locked = lock.is_locked(corrected, WINDOW, LIMIT, offset)
    figures = {"locked": int(locked)}
    if locked:
        figures["settle_us"] = round(float(lock.settle_time(times, corrected, LIMIT, offset)) * 1e6, 3)
    figures["final_error_ps"] = round(float(np.abs(last - offset).max()) * 1e12, 2)
    figures["phase_offset_ps"] = round(float(offset) * 1e12, 2)
    figures["initial_error_ps"] = round(float(corrected[0] - offset) * 1e12, 1)
    figures["vctrl_final_v"] = round(float(vctrl[scale > times[-WINDOW]].mean()), 4)
    figures["vctrl_preset_v"] = round(float(preset_voltage(params)), 4)
    plot(folder / f"settle_{corner}.png", times, errors, corrected, offset, scale, vctrl, corner)
    return figures


def plot(path, times, errors, corrected, offset, scale, vctrl, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(times * 1e6, errors * 1e12, lw=0.6, color="0.6", label="raw")
    top.plot(times * 1e6, corrected * 1e12, lw=0.9, label="less MASH phase")
    top.axhline((offset + LIMIT) * 1e12, color="k", lw=0.5, ls=":")
    top.axhline((offset - LIMIT) * 1e12, color="k", lw=0.5, ls=":")
    span = max(np.abs(corrected - offset).max() * 1.2, 3 * LIMIT)
    top.set_ylim((offset - span) * 1e12, (offset + span) * 1e12)
    top.set_ylabel("div - ref (ps)")
    top.legend(fontsize=7)
    bottom.plot(scale * 1e6, vctrl, lw=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(f"Settling run, behavioural VCO and MMD, N = {N_FRAC:.2f}, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--link", action="store_true", help="run the short d_cosim link check")
    parser.add_argument("--stand-in", action="store_true", help="behavioural PFD, CP and LPF")
    parser.add_argument("--stop-us", type=float, default=STOP * 1e6)
    parser.add_argument("--step-ps", type=float, help="largest time step")
    options = parser.parse_args()
    if options.link:
        link()
    else:
        step = options.step_ps * 1e-12 if options.step_ps else OUTPUT_PERIOD / 50
        result = settle(spice.corner()["name"], options.stop_us * 1e-6, not options.stand_in, step)
        for name, value in result.items():
            print(f"{name} = {value}")
        if not result["locked"]:
            raise SystemExit("loop did not lock")
