"""Bias, detector, charge pump and loop filter together at one corner."""

import numpy as np

from benches.duty import run_bench
from sarild import pfdcp
from sarild.measure import MeasureError
from sarild.spice import corner, read_wrdata, run, workdir

PERIOD = 10e-9
EDGE = 100e-12
SOURCE_OHMS = 100
FIRST_EDGE = 2e-9
SCAN_PS = [0, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50]
BISECTION_STEPS = 9
HOLD_TIME = 1e-6
RELEASE_AT = 100e-9

LOADS = """
.subckt diode_load ib vss
XD ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends diode_load
"""


def clock(name, node, delay):
    return (f"v{name} {node}_src 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:g} {EDGE:g} "
            f"{PERIOD / 2 - EDGE:g} {PERIOD:g})\n"
            f"r{name} {node}_src {node} {SOURCE_OHMS}\n")


def bias_lines(tag):
    return (f"xbias{tag} vdd 0 vdd nc_vco{tag} nc_buf{tag} nc_ilfd{tag} nc_cml{tag} ib{tag} bias\n")


# STATIC PUMP CURRENTS

def pump_currents(folder, vdd):
    levels = [0.45, vdd / 2, vdd - 0.45]
    deck = f"""
{LOADS}
vddb vddb 0 {{vdd}}
vdd vdd 0 {{vdd}}
xbias vddb 0 vddb o_vco o_buf o_ilfd o_cml ib bias
vvco o_vco l_vco 0
vbuf o_buf l_buf 0
vilfd o_ilfd l_ilfd 0
vcml o_cml l_cml 0
vcp ib ib_cp 0
xl1 l_vco 0 diode_load
xl2 l_buf 0 diode_load
xl3 l_ilfd 0 diode_load
xl4 l_cml 0 diode_load
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vout out 0 {vdd / 2}
xcp up upb dn dnb out ib_cp vdd 0 cp
.control
dc vout {levels[0]} {levels[2] + 1e-3} {(levels[2] - levels[0]) / 2}
wrdata idle.txt i(vout) i(vvco) i(vbuf) i(vilfd) i(vcml) i(vcp) i(vddb)
alter vup dc={vdd}
alter vupb dc=0
dc vout {levels[0]} {levels[2] + 1e-3} {(levels[2] - levels[0]) / 2}
wrdata up.txt i(vout)
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vout {levels[0]} {levels[2] + 1e-3} {(levels[2] - levels[0]) / 2}
wrdata dn.txt i(vout)
.endc
"""
    run(deck, "currents", folder)
    scale, idle = read_wrdata(folder / "idle.txt", 7)
    _, up = read_wrdata(folder / "up.txt", 1)
    _, down = read_wrdata(folder / "dn.txt", 1)
    if scale.size != 3 or up.shape[1] != 3 or down.shape[1] != 3:
        raise MeasureError("the output sweep did not give three levels")
    offset = idle[0]
    source = up[0] - offset
    sink = offset - down[0]
    return {
        "levels": scale,
        "offset": offset,
        "up": source,
        "down": sink,
        "bias_outputs": idle[1:6, 1],
        "bias_total": -idle[6, 1],
    }


# CHARGE PER CYCLE

def shifted_clock(name, node, offsets):
    """A clock whose rising edge in cycle k comes OFFSETS[k] after the reference edge."""
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        rise = FIRST_EDGE + cycle * PERIOD + offset
        fall = rise + PERIOD / 2
        points += [f"{rise:.6e} 0", f"{rise + EDGE:.6e} {{vdd}}",
                   f"{fall:.6e} {{vdd}}", f"{fall + EDGE:.6e} 0"]
    return f"v{name} {node}_src 0 pwl({' '.join(points)})\nr{name} {node}_src {node} {SOURCE_OHMS}\n"


def charges(folder, offsets, name):
    """Net pump charge in one cycle for each ref-to-div offset (div later is positive).

    Every offset gets its own cycle of one detector and pump, after a first cycle at the
    first offset that is thrown away. The pump output is held at vdd/2.
    """
    cycles = [offsets[0], *offsets]
    stop = len(cycles) * PERIOD + 1e-9
    deck = ("vdd vdd 0 {vdd}\nvrst rst 0 0\n"
            + clock("ref", "ref", FIRST_EDGE)
            + shifted_clock("div", "div", cycles)
            + bias_lines("")
            + "xpfd ref div rst up upb dn dnb vdd 0 pfd\n"
            + "xcp up upb dn dnb out ib vdd 0 cp\n"
            + "vout out 0 {vdd/2}\n"
            + f"""
.option method=trap
.tran 2p {stop:g} 0 5p
.control
run
wrdata {name}.txt i(vout) v(up) v(dn)
.endc
""")
    run(deck, name, folder)
    time, (current, up, down) = read_wrdata(folder / f"{name}.txt", 3)
    result = [pfdcp.charge(time, current, cycle * PERIOD, (cycle + 1) * PERIOD)
              for cycle in range(1, len(cycles))]
    return np.array(result), (time, up, down)


# HOLD AND RELEASE

def filter_deck(offset, hold_source, tag):
    return (clock(f"ref{tag}", f"ref{tag}", FIRST_EDGE)
            + clock(f"div{tag}", f"div{tag}", FIRST_EDGE + offset)
            + bias_lines(tag)
            + f"xpfd{tag} ref{tag} div{tag} hold{tag} up{tag} upb{tag} dn{tag} dnb{tag} vdd 0 pfd\n"
            + f"xcp{tag} up{tag} upb{tag} dn{tag} dnb{tag} in{tag} ib{tag} vdd 0 cp\n"
            + f"xlpf{tag} in{tag} vctrl{tag} hold{tag} vdd 0 lpf\n"
            + f"vhold{tag} hold{tag} 0 {hold_source}\n")


def hold_run(folder):
    deck = ("vdd vdd 0 {vdd}\n" + filter_deck(1e-9, "{vdd}", "") + f"""
.option method=trap
.tran 10p {HOLD_TIME:g} 0 20p
.control
run
wrdata hold.txt v(in) v(up) v(dn)
.endc
""")
    run(deck, "hold", folder)
    return read_wrdata(folder / "hold.txt", 3)


def release_run(folder, offsets):
    stop = RELEASE_AT + 100e-9
    fall = f"pwl(0 {{vdd}} {RELEASE_AT:g} {{vdd}} {RELEASE_AT + EDGE:g} 0)"
    lines = ["vdd vdd 0 {vdd}"]
    probes = []
    for index, offset in enumerate(offsets):
        lines.append(filter_deck(offset, fall, f"_{index}"))
        probes.append(f"v(vctrl_{index})")
    deck = "\n".join(lines) + f"""
.option method=trap
.tran 5p {stop:g} 0 20p
.control
run
wrdata release.txt {" ".join(probes)}
.endc
"""
    run(deck, "release", folder)
    time, values = read_wrdata(folder / "release.txt", len(probes))
    steps = []
    for value in values:
        smooth_time, smooth = pfdcp.running_mean(time, value, PERIOD)
        start = float(np.interp(RELEASE_AT, smooth_time, smooth))
        steps.append(pfdcp.largest_excursion(smooth_time, smooth, RELEASE_AT, stop, start))
    return steps


def main(cpu):
    spot = corner()
    vdd = spot["vdd"]
    folder = workdir("pfdcp")
    print(f"corner {spot['name']} at {vdd} V and {spot['temp']} C")

    # STATIC CURRENTS
    with cpu.part("pump"):
        static = pump_currents(folder, vdd)
    middle = 1
    print(f"icp_up_ua = {static['up'][middle] * 1e6:.2f}")
    print(f"icp_dn_ua = {static['down'][middle] * 1e6:.2f}")
    print(f"icp_mismatch_pct = {pfdcp.worst_mismatch(static['up'], static['down']):.2f}")
    print(f"offset_current_ua = {static['offset'][middle] * 1e6:.2f}")
    for level, up, down in zip(static["levels"], static["up"], static["down"]):
        print(f"pump at {level:.3f} V: up {up * 1e6:.2f} uA, dn {down * 1e6:.2f} uA")
    for name, value in zip(["vco", "buf", "ilfd", "cml", "cp"], static["bias_outputs"]):
        print(f"bias_{name}_ua = {value * 1e6:.2f}")
    print(f"bias_total_ua = {static['bias_total'] * 1e6:.1f}")

    # DEAD ZONE AND RESET PULSE
    offsets = np.array(SCAN_PS) * 1e-12
    with cpu.part("charges"):
        values, (time, up, down) = charges(folder, list(offsets), "scan")
    near = np.abs(offsets) >= 20e-12
    gain = pfdcp.slope(offsets[near], values[near])
    first = (time >= PERIOD) & (time <= 2 * PERIOD)
    widths = np.concatenate([
        pfdcp.pulse_widths(time[first], up[first], vdd / 2),
        pfdcp.pulse_widths(time[first], down[first], vdd / 2),
    ])
    if widths.size != 2:
        raise MeasureError(f"expected one up and one dn pulse at zero offset, got {widths.size}")
    print(f"reset_pulse_ps = {np.mean(widths) * 1e12:.1f}")
    print(f"dead_zone_ps = {pfdcp.dead_zone(offsets, values, gain) * 1e12:.1f}")

    # STATIC PHASE OFFSET
    def net(offset):
        return charges(folder, [offset], "bisection")[0][0]

    offset_time = PERIOD * abs(static["offset"][middle]) / static["up"][middle]
    with cpu.part("charges"):
        spo = pfdcp.bisect_zero(net, -0.5 * offset_time, 2.5 * offset_time, BISECTION_STEPS)
    print(f"static_phase_offset_ps = {spo * 1e12:.1f}")
    around = [spo - 50e-12, spo, spo + 50e-12]
    with cpu.part("charges"):
        local, _ = charges(folder, around, "slope")
    print(f"pfd_cp_gain_ua = {pfdcp.slope(around, local) * 1e6:.2f}")
    print(f"residual charge at the offset {local[1] * 1e15:.3f} fC")

    # HOLD
    with cpu.part("hold"):
        time, (node, up, down) = hold_run(folder)
    settled = time >= HOLD_TIME - 200e-9
    print(f"hold_node_error_mv = {np.max(np.abs(node[settled] - vdd / 2)) * 1e3:.2f}")
    pulses = pfdcp.count_pulses(time, up, vdd / 2) + pfdcp.count_pulses(time, down, vdd / 2)
    print(f"pfd_pulses_in_hold = {pulses}")

    # RELEASE
    with cpu.part("release"):
        in_phase, locked = release_run(folder, [0.0, spo])
    print(f"release_step_mv = {in_phase * 1e3:.2f}")
    print(f"release_step_locked_mv = {locked * 1e3:.2f}")


if __name__ == "__main__":
    run_bench(main, "pfdcp")
