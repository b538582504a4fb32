"""CML-to-CMOS converter and duty-cycle corrector at 1.6 GHz, from a clean and a skewed input."""

from sarild.duty import settled_duty
from sarild.mmd import increasing
from sarild.spice import corner, read_wrdata, run, workdir

INPUT_HZ = 1.6e9
STEP = 1 / INPUT_HZ / 50
AMPLITUDE = 0.4  # each side
COMMON_MODE = 1.2
SOURCE_OHMS = 50
REFERENCE_CURRENT = 50e-6
LOAD = "100f"
STOP = 600e-9
CYCLES = 50
# A second harmonic of -0.31 times the fundamental, in cosine phase, moves both
# zero crossings of the difference by 0.1 pi, so the input reads near 40 %.
SKEW = -0.31


def source(tag, skew):
    second = (f"vhp{tag} sp{tag} hp{tag} sin(0 {skew * AMPLITUDE} {2 * INPUT_HZ} 0 0 90)\n"
              f"vhn{tag} sn{tag} hn{tag} sin(0 {-skew * AMPLITUDE} {2 * INPUT_HZ} 0 0 90)")
    return f"""
vsp{tag} hp{tag} 0 sin({COMMON_MODE} {AMPLITUDE} {INPUT_HZ})
vsn{tag} hn{tag} 0 sin({COMMON_MODE} {-AMPLITUDE} {INPUT_HZ})
{second}
rsp{tag} sp{tag} inp{tag} {SOURCE_OHMS}
rsn{tag} sn{tag} inn{tag} {SOURCE_OHMS}
iref{tag} vddc{tag} ib{tag} {REFERENCE_CURRENT}
vddc{tag} vddc{tag} 0 {{vdd}}
vddd{tag} vddd{tag} 0 {{vdd}}
xconv{tag} inp{tag} inn{tag} mid{tag} nc{tag} ib{tag} vddc{tag} 0 cml2cmos
cmmd{tag} nc{tag} 0 20f
xdcc{tag} mid{tag} out{tag} vddd{tag} 0 dcc
cload{tag} out{tag} 0 {LOAD}
"""


def main():
    folder = workdir("duty")
    half = corner()["vdd"] / 2
    deck = f"""
{source("c", 0.0)}
{source("s", SKEW)}
.option method=trap
.tran {STEP:.6e} {STOP:.6e}
.control
run
wrdata duty.txt v(midc) v(outc) v(mids) v(outs) i(vdddc)
.endc
"""
    run(deck, "duty", folder)
    time, (mid, out, skewed_mid, skewed_out, supply) = increasing(*read_wrdata(folder / "duty.txt", 5))

    duty_in = settled_duty(time, mid, half, CYCLES)
    duty_out = settled_duty(time, out, half, CYCLES)
    skewed_in = settled_duty(time, skewed_mid, half, CYCLES)
    skewed_out_duty = settled_duty(time, skewed_out, half, CYCLES)
    earlier = settled_duty(time[time < STOP - CYCLES / INPUT_HZ], out[time < STOP - CYCLES / INPUT_HZ],
                           half, CYCLES)
    if abs(earlier - duty_out) > 0.002:
        print(f"output duty still moved by {abs(earlier - duty_out) * 100:.2f} points over the last window")

    window = time > STOP / 2
    current = -sum((supply[window][1:] + supply[window][:-1]) / 2 * (time[window][1:] - time[window][:-1]))
    current /= time[window][-1] - time[window][0]

    print(f"duty_in_pct = {duty_in * 100:.2f}")
    print(f"duty_pct = {duty_out * 100:.2f}")
    print(f"duty_skewed_in_pct = {skewed_in * 100:.2f}")
    print(f"duty_skewed_pct = {skewed_out_duty * 100:.2f}")
    print(f"dcc_current_ma = {current * 1e3:.4f}")


if __name__ == "__main__":
    main()
