import argparse
import resource
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from sarild import lock, mash, spice

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/mash3.sv", "rtl/regs.sv", "rtl/sarild_ctrl.sv", "benches/loop_ctrl.sv"]

REF_PERIOD = 10e-9
REF_EDGE = 100e-12      # 0-100% ramp of the reference
REF_DELAY = 1e-9
BRIDGE_EDGE = 50e-12    # dac_bridge ramp on the logic outputs
RATIO_INT = 15
RATIO_FRAC = mash.fraction_word(0.96)
N_FRAC = RATIO_INT + RATIO_FRAC / mash.MODULUS
# The MASH phase at release is about -0.6 ns, so the first divider edge is
# placed on the first VCO edge after 0.65 ns. At tt that starts the loop about
# 0.7 ns off once the MASH phase is taken out.
START_DELAY = 650e-12
STOP = 16e-6
LIMIT = 20e-12
WINDOW = 50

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


def reference_edges(count):
    """Mid-swing rising times of the reference source."""
    return REF_DELAY + REF_EDGE / 2 + REF_PERIOD * np.arange(count)


def common_lines(image, plusargs):
    args = " ".join(f'"+{name}={value}"' for name, value in plusargs.items())
    return f"""
vsupply vdd 0 {{vdd}}
vref ref 0 pulse(0 {{vdd}} {REF_DELAY} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE} {REF_PERIOD})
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


def loop(transistors=True, stop=STOP, options="", run_name=""):
    spot = spice.corner()
    params = fit(spot["name"])
    folder = spice.workdir(("loop_behavioural" if transistors else "loop_stand_in") + run_name)
    image = compile_ctrl(folder, "loop_ctrl_mmd")
    vco, flt, pfd_fit = params["vco"], params["filter"], params["pfd"]
    preset = vco["v0"] + (2 * N_FRAC / REF_PERIOD - vco["f0"]) / vco["kvco"]
    plusargs = {"ratio_int": RATIO_INT, "ratio_frac": RATIO_FRAC,
                "mmd_delay_ps": round(params["mmd"]["delay"] * 1e12),
                "start_ps": round(START_DELAY * 1e12)}

    pfd = block("pfd", "behavioural_pfd", transistors)
    cp = block("cp", "behavioural_cp", transistors)
    lpf = block("lpf", "behavioural_lpf", transistors)
    use_bias = block("bias", None, transistors) is not None
    print("blocks:", pfd, cp, lpf, "bias" if use_bias else "ideal 50 uA into ib")
    pfd_params = f"treset={pfd_fit['reset_delay']} vsupply={{vdd}}" if pfd != "pfd" else ""
    cp_params = f"icp={params['pump']['icp']}" if cp != "cp" else ""
    lpf_params = " ".join(f"{key}={flt[key]}" for key in ("r1", "c1", "c2", "r3", "c3")) \
        if lpf != "lpf" else ""
    bias = ("xbias vdd 0 vco_en ib_vco ib_buf ib_ilfd ib_cml ib_cp bias" if use_bias
            else "iib vdd ib_cp dc 50e-6")

    deck = common_lines(image, plusargs) + f"""
.include {ROOT}/models/behavioural.spice
.option method=trap {options}
abridge [ref rst_n] [ref_d rst_d] logic_in
actl [ref_d vco_d rst_d] [{' '.join(OUTPUTS)} div_d] null ctl
aout [hold_d vco_en_d div_d] [hold vco_en div] logic_out
xvco vctrl vco_d behavioural_vco f0={vco['f0']} kvco={vco['kvco']} v0={vco['v0']}
xpfd ref div hold up upb dn dnb vdd 0 {pfd} {pfd_params}
xcp up upb dn dnb pump ib_cp vdd 0 {cp} {cp_params}
xlpf pump vctrl hold vdd 0 {lpf} {lpf_params}
{bias}
.ic v(pump)={preset:.6f} v(vctrl)={preset:.6f}
.tran 1n {stop} 0 {REF_PERIOD / N_FRAC / 50:.4e}
.control
run
eprvcd ref_d div_d hold_d {' '.join(RATIO_BITS)} > loop.vcd
meas tran div_last when v(div)={{vdd/2}} rise=last
meas tran ref_last when v(ref)={{vdd/2}} rise=last
let last_gap = div_last - ref_last
set numdgt=10
print last_gap
linearize v(vctrl) v(pump)
wrdata loop_vctrl.dat v(vctrl) v(pump)
.endc
"""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.run(deck, "loop", folder)
        reversals = []
    except spice.SimulationError as error:
        log = (folder / "loop.log").read_text()
        reversals = cosim_reversals(log, error)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    analyse(folder, log, params, preset, stop, transistors, spot["name"], cpu, reversals)


def cosim_reversals(log, error):
    """Sizes of the Icarus time reversals in LOG; any other error is raised again.

    A rejected analog step after d_cosim has advanced makes the shim report a
    time reversal and carry on. Reversals far below a VCO period are accepted
    here, because the ratio and edge checks below catch a miscounted edge.
    """
    sizes = []
    for line in log.splitlines():
        lower = line.lower()
        if "time reversal" in lower and "icarus" in lower:
            times = line.split("(")[1].split(")")[0].split("->")
            sizes.append(float(times[0]) - float(times[1]))
        elif lower.startswith(("error", "fatal")) or "simulation interrupted" in lower \
                or "timestep too small" in lower:
            raise error
    if not sizes:
        raise error
    if max(sizes) > 20e-12:
        raise spice.SimulationError(f"Icarus time reversal of {max(sizes) * 1e12:.1f} ps")
    return sizes


def analyse(folder, log, params, preset, stop, transistors, corner, cpu, reversals):
    # EDGES AT THE PFD
    # A divider edge reaches mid-swing half a bridge ramp after its event.
    changes = lock.read_vcd(folder / "loop.vcd")
    div_edges = lock.rising_edges(changes, "div_d") + BRIDGE_EDGE / 2
    refs = reference_edges(int(stop / REF_PERIOD) + 1)
    times, errors = lock.phase_errors(refs[refs < stop], div_edges, REF_PERIOD)
    # The gap is printed on its own, because a measured time keeps only 10 ps
    # of resolution at 16 us.
    found = [line for line in log.splitlines() if line.split()[:2] == ["last_gap", "="]]
    if not found:
        raise spice.SimulationError("last edge pair not measured")
    analog_error = float(found[-1].split()[2])
    if abs(analog_error - errors[-1]) > 2e-12:
        raise spice.SimulationError(
            f"last edge pair: analog {analog_error:.4g} s against events {errors[-1]:.4g} s")

    # MASH CORRECTION
    # The MMD samples ratio on the VCO edge that raises div_clk.
    events = lock.rising_edges(changes, "div_d") - params["mmd"]["delay"]
    ratios = ratio_sequence(changes, events)
    skip, step = match_mash(ratios, "loop")
    if skip != 0:
        raise spice.SimulationError("loop: the first divider cycles did not follow the MASH")
    offsets = mash_words(step + ratios.size)[step:]
    print(f"mash_step_at_release = {step}")
    corrected = lock.corrected_errors(errors, offsets, RATIO_FRAC, REF_PERIOD / N_FRAC)
    jump = np.abs(np.diff(corrected)).max()
    if jump > 0.5 * REF_PERIOD / N_FRAC:
        raise spice.SimulationError(f"corrected error jumps {jump * 1e12:.0f} ps (edge miscounted)")

    scale, (vctrl, pump) = spice.read_wrdata(folder / "loop_vctrl.dat", 2)
    # The pump's offset current sets a static phase offset by design, so the
    # error is judged about its mean over the last window.
    last = corrected[-WINDOW:]
    offset = last.mean()
    locked = lock.is_locked(corrected, WINDOW, LIMIT, offset)
    print(f"initial_error_ps = {corrected[0] * 1e12:.1f}")
    print(f"initial_raw_error_ps = {errors[0] * 1e12:.1f}")
    print(f"locked = {int(locked)}")
    if locked:
        print(f"settle_us = {lock.settle_time(times, corrected, LIMIT, offset) * 1e6:.3f}")
    print(f"final_error_ps = {np.abs(last - offset).max() * 1e12:.2f}")
    print(f"phase_offset_ps = {offset * 1e12:.2f}")
    print(f"vctrl_final_v = {vctrl[scale > times[-WINDOW]].mean():.4f}")
    print(f"vctrl_preset_v = {preset:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"cosim_reversals = {len(reversals)}")
    if reversals:
        print(f"cosim_reversal_max_ps = {max(reversals) * 1e12:.2f}")
    plot(times, errors, corrected, offset, scale, vctrl, corner,
         "" if transistors else "_stand_in")
    if not locked:
        raise SystemExit("loop did not lock")


def plot(times, errors, corrected, offset, scale, vctrl, corner, suffix=""):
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
    figure.suptitle(f"Behavioural loop, N = {N_FRAC:.2f}, {corner}", fontsize=9)
    figure.tight_layout()
    path = ROOT / "plots" / f"lock_behavioural_{corner}{suffix}.png"
    path.parent.mkdir(exist_ok=True)
    figure.savefig(path, dpi=90)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--link", action="store_true", help="run the short d_cosim link check")
    parser.add_argument("--stand-in", action="store_true", help="behavioural PFD, CP and LPF")
    parser.add_argument("--stop-us", type=float, default=STOP * 1e6)
    options = parser.parse_args()
    if options.link:
        link()
    else:
        loop(not options.stand_in, options.stop_us * 1e-6)
