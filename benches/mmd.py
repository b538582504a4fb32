"""The VCO buffer and the ILFD drive CML2CMOS and the multi-modulus divider at one corner, with the ratio through kit buffers."""

import numpy as np

from benches.duty import preset, run_bench
from benches.ilfd import START_NS, Bench, ilfd_circuit
from benches.loop_behavioural import BRIDGE_EDGE, RATIO_FRAC, RATIO_INT, REF_PERIOD, TARGET_HZ
from sarild import mash, mmd
from sarild.ilfd import SEED_AT_NS, seed
from sarild.measure import MeasureError, crossings
from sarild.spice import corner, kit_cells, read_wrdata, run, workdir

INPUT_PERIOD = 2 / TARGET_HZ  # the ILFD halves the loop's VCO
STEP = INPUT_PERIOD / 50  # 50 points a period of the divider input, as in the speed deck
SOURCE_OHMS = 50
LOAD = "20f"  # PFD input and route
TOLERANCE = 10e-12
GUARD = 0.5e-9
LOCK_TOLERANCE = 1e-3

START_RATIO = 16
# The calibration gives the ILFD 16 reference cycles (160 ns) to start from
# the seed and lock, so the prelude runs past them and its clock is read after.
PRELUDE = 200e-9
LOCKED_FROM = (SEED_AT_NS + START_NS) * 1e-9
STATIC = [12, 15, 16, 16, 16, 17, 20]  # each end of the range; the 16s carry the current reading
MASH_LIKE = [13, 20, 16, 14, 19, 15, 16, 12, 17, 20, 16]
CHANGE_BEFORE_EDGE = 2e-9

# The loop's words reach the divider on the falling edge of ref_clk, and in
# lock div_clk follows ref_clk by the pump's static offset.
LOCK_OFFSET = 2.4e-9
MASH_WORDS = 12  # the first twelve hold three falls of bit 0

SPEED_RATIO = 12
SPEED_START, SPEED_STEP, SPEED_TOP = 1.6e9, 0.8e9, 6.4e9
SPEED_STEPS = 3  # bisections, to 0.1 GHz
SPEED_PERIODS = 8

# A divider input driven from balanced sources sits mid-rail at the operating
# point. Every TSPC stage of the chain then conducts, and a cell whose p is low
# closes an odd ring (next q = not q) that the operating point never settles,
# so every deck that drives the divider holds its input low until 0.5 ns.
DIVIDER_START = """* START
vhold hold 0 pwl(0 1 0.5n 1 0.501n 0)
shold to_mmd 0 hold 0 start_switch
.model start_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e13)"""


def loop_words():
    """The logic's words from its cleared MASH, a bare integer word first."""
    return [RATIO_INT] + (RATIO_INT + mash.offsets(RATIO_FRAC, MASH_WORDS)).tolist()


def bit_sources(change_times, ratios):
    """ratio[4:0] as the logic drives them: bridge ramps into one kit buf_2 a bit."""
    lines = []
    for bit in range(5):
        points = [(0.0, (ratios[0] >> bit) & 1)]
        for time, ratio in zip(change_times, ratios[1:]):
            level = (ratio >> bit) & 1
            if level != points[-1][1]:
                points += [(time, points[-1][1]), (time + BRIDGE_EDGE, level)]
        text = " ".join(f"{time:.6e} {{{level}*vdd}}" for time, level in points)
        lines.append(f"vr{bit} ri{bit} 0 pwl({text})")
        lines.append(f"xbuf{bit} ri{bit} 0 0 vddr vddr r{bit} sky130_fd_sc_hd__buf_2")
    return "\n".join(lines)


def ilfd_drive(code, amplitude, common, resistance):
    """The VCO buffer, its load and the ILFD at CODE as the ilfd bench's lock probe drives them, from its seed.

    The chain's own CML2CMOS is left out, so that the converter below carries
    the ILFD outputs alone and its current can be read.
    """
    return ilfd_circuit(code, float(TARGET_HZ), amplitude, common, resistance, seed(TARGET_HZ, 0), converter=False)


def divider_deck(cells, drive, stop, change_times, ratios):
    return f"""
.include {cells}
{ilfd_drive(*drive)}

* ILFD OUTPUT WIRES
cw_ilfd_p outp 0 10f
cw_ilfd_n outn 0 10f

* CONVERTER AND DIVIDER
vddm vddm 0 {{vdd}}
vddc vddc 0 {{vdd}}
vddr vddr 0 {{vdd}}
xconv outp outn to_dcc to_mmd ib_cml vddc 0 cml2cmos
cdcc to_dcc 0 20f
cw_mmd to_mmd 0 15f
{bit_sources(change_times, ratios)}
{DIVIDER_START}
xdiv to_mmd r4 r3 r2 r1 r0 out vddm 0 mmd
cout out 0 {LOAD}
.option method=trap
.tran {STEP:.6e} {stop:.6e} 0 {STEP:.6e}
.control
run
let vin = v(outp) - v(outn)
wrdata divider.txt v(out) v(to_mmd) vin i(vddm) i(vddc) v(inj)
.endc
"""


def simulate(folder, name, drive, stop, change_times, ratios):
    cells = kit_cells(folder=folder)
    run(divider_deck(cells, drive, stop, change_times, ratios), name, folder)
    return mmd.increasing(*read_wrdata(folder / "divider.txt", 6))


def schedule(last_edge, late, loop, period):
    """Change times of the words LATE and then LOOP, and the edge that ends the last period.

    Each word of LATE changes CHANGE_BEFORE_EDGE ahead of the edge that loads
    it. The words of LOOP change every reference period, on the falling edges
    of a reference that leads the divider by LOCK_OFFSET where LOOP starts.
    """
    changes = []
    edge, ratio = last_edge, START_RATIO
    for word in late:
        edge += ratio * period
        changes.append(edge - CHANGE_BEFORE_EDGE)
        ratio = word
    first = edge + ratio * period - LOCK_OFFSET - REF_PERIOD / 2
    for index, word in enumerate(loop):
        changes.append(first + index * REF_PERIOD)
        edge += ratio * period
        ratio = word
    return np.array(changes), edge + ratio * period


def mean_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points for a mean current")
    return -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def divides(folder, frequency, swing):
    """True when ratio 12 holds over the last half of a short run at FREQUENCY.

    CML2CMOS drives the divider, its input a sine of the ILFD's differential
    peak SWING about the ILFD's output common mode.
    """
    period = 1 / frequency
    stop = SPEED_PERIODS * SPEED_RATIO * period
    deck = f"""
vddm vddm 0 {{vdd}}
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd nc_vco nc_buf nc_ilfd ib_cml nc_cp bias
vsp sp 0 sin({{vdd/2}} {swing / 2:.4f} {frequency:.6e})
vsn sn 0 sin({{vdd/2}} {-swing / 2:.4f} {frequency:.6e})
rsp sp inp {SOURCE_OHMS}
rsn sn inn {SOURCE_OHMS}
xconv inp inn to_dcc to_mmd ib_cml vdd 0 cml2cmos
cdcc to_dcc 0 20f
cw_mmd to_mmd 0 15f
{DIVIDER_START}
* Ratio 12 on the supply and ground.
xdiv to_mmd 0 vddm vddm 0 0 out vddm 0 mmd
cout out 0 {LOAD}
.option method=trap
.tran {period / 50:.4e} {stop:.4e}
.control
run
wrdata speed.txt v(out)
.endc
"""
    run(deck, "speed", folder)
    time, values = mmd.increasing(*read_wrdata(folder / "speed.txt", 1))
    edges = crossings(time, values[0], corner()["vdd"] / 2)
    edges = edges[edges > stop / 2]
    if edges.size < 3:
        return False
    count, _ = mmd.ratio_errors(edges, [SPEED_RATIO] * (edges.size - 1), period, TOLERANCE)
    return count == 0


def main(cpu):
    spot = corner()
    folder = workdir("mmd")
    half = spot["vdd"] / 2
    band, code, made_by = preset(spot["name"])
    period = INPUT_PERIOD
    print(f"VCO band {band} and ILFD DAC code {code} from benches/loop_presets.toml [{spot['name']}] ({made_by})")

    # VCO AT ITS PRESET BAND
    bench = Bench(spot["vdd"])
    with cpu.part("vco"):
        f_vco, vco_swing, common = bench.vco(band)
    drive = (code, vco_swing / 2, common, bench.resistance)
    print(f"vco_band = {band}")
    print(f"vco_freq_ghz = {f_vco / 1e9:.4f}")
    print(f"vco_swing_v = {vco_swing:.4f}")
    print(f"vco_common_v = {common:.4f}")
    print(f"source_ohm = {bench.resistance:.1f}")
    print(f"VCO buffer driven at {TARGET_HZ / 1e9:.3f} GHz at that swing, ILFD started from the seed")

    # EDGE PHASE AT THE START RATIO
    with cpu.part("prelude"):
        time, values = simulate(folder, "prelude", drive, PRELUDE, [], [START_RATIO])
    clock_edges = crossings(time, values[1], half)
    clock = mmd.clock_period(clock_edges[clock_edges > LOCKED_FROM], period, LOCK_TOLERANCE)
    print(f"input_ghz = {1 / clock / 1e9:.4f}")
    edges = crossings(time, values[0], half)
    if edges.size < 3:
        raise MeasureError("the divider gave fewer than three edges in the prelude")
    start_errors, _ = mmd.ratio_errors(edges[-3:], [START_RATIO] * 2, period, TOLERANCE)
    if start_errors:
        raise MeasureError("the divider had not settled at the start ratio in the prelude")
    last_edge = edges[-1]

    # STATIC, MASH-LIKE AND LOOP WORDS
    late = STATIC + MASH_LIKE
    loop = loop_words()
    sequence = late + loop
    changes, final_edge = schedule(last_edge, late, loop, period)
    stop = final_edge + 2e-9
    with cpu.part("divider"):
        time, values = simulate(folder, "divider", drive, stop, changes, [START_RATIO] + sequence)
    out, to_mmd, vin, mmd_supply, conv_supply, injection = values
    edges = crossings(time, out, half)
    edges = edges[edges > last_edge - GUARD]
    expected_count = len(sequence) + 2
    if edges.size != expected_count:
        print(f"divider gave {edges.size} edges after the prelude where {expected_count} were due")
    expected = mmd.ratio_at_edges(edges[:-1], changes, [START_RATIO] + sequence, GUARD)
    errors, lengths = mmd.ratio_errors(edges, expected, period, TOLERANCE)
    errors += abs(expected_count - edges.size)
    for ratio, length in zip(expected, lengths):
        if abs(length - ratio) * period > TOLERANCE:
            print(f"period of ratio {ratio} measured {length:.3f} input cycles")
    after = mmd.changes_after_edges(edges, changes[len(late):])

    # CURRENTS OVER THE STATIC 16 BLOCK
    first = 1 + STATIC.index(16)
    start, stop_block = edges[first], edges[first + STATIC.count(16)]
    mmd_ma = mean_current(time, mmd_supply, start, stop_block) * 1e3
    conv_ma = mean_current(time, conv_supply, start, stop_block) * 1e3

    # DELAYS
    window = time > last_edge
    clock_edges = crossings(time[window], to_mmd[window], half)
    mmd_delay = mmd.edge_delay(clock_edges, edges[1:], period)
    input_edges = crossings(time[window], vin[window], 0.0)
    conv_delay = mmd.edge_delay(input_edges, clock_edges[1:], period)

    print(f"ratio_errors = {errors}")
    print(f"loop_change_after_edge_min_ns = {after.min() * 1e9:.3f}")
    print(f"loop_change_after_edge_max_ns = {after.max() * 1e9:.3f}")
    print(f"mmd_current_ma = {mmd_ma:.4f}")
    print(f"cml2cmos_current_ma = {conv_ma:.4f}")
    swing = np.ptp(vin[window]) / 2
    print(f"ilfd_swing_diff_peak_v = {swing:.3f}")
    print(f"injection_amp_v = {np.ptp(injection[window]) / 2:.3f}")
    print(f"mmd_delay_ps = {mmd_delay * 1e12:.1f}")
    print(f"cml2cmos_delay_ps = {conv_delay * 1e12:.1f}")
    print(f"delay_ps = {(conv_delay + mmd_delay) * 1e12:.1f}")

    # SPEED, COARSE
    # Pass and fail are not monotonic in frequency. Once the mod path of the
    # first cell runs past one input period the pulse is caught one cycle
    # later and the count is right again, so the sweep climbs from the
    # working frequency and stops at the first failure before it bisects.
    with cpu.part("speed"):
        low = None
        frequency = SPEED_START
        while frequency <= SPEED_TOP and divides(folder, frequency, swing):
            low = frequency
            frequency += SPEED_STEP
        if low is None:
            raise MeasureError(f"ratio {SPEED_RATIO} fails at {SPEED_START / 1e9:g} GHz through CML2CMOS")
        if frequency <= SPEED_TOP:
            high = frequency
            for _ in range(SPEED_STEPS):
                middle = (low + high) / 2
                if divides(folder, middle, swing):
                    low = middle
                else:
                    high = middle
        else:
            print(f"ratio {SPEED_RATIO} still divides at the top of the sweep")
    print(f"mmd_max_input_ghz = {low / 1e9:.2f}")


if __name__ == "__main__":
    run_bench(main, "mmd")
