"""Output duty cycle: the VCO, its buffer and the injection-locked ILFD drive CML2CMOS and the DCC into 100 fF."""

import resource
import sys
import tomllib
from contextlib import contextmanager

import numpy as np

from sarild.duty import cycle_duties, halving, settling, steady_duty
from sarild.ilfd import seed
from sarild.measure import MeasureError, frequency
from sarild.mmd import increasing
from sarild.spice import ROOT, SimulationError, corner, read_wrdata, run, workdir

TARGET_HZ = 3.192e9
STEP = 1 / (50 * TARGET_HZ)
STOP = 320e-9  # with the ILFD started from the seed, four of the ten ss_hot samples still moved at 270 ns
SAVE_FROM = 0.0  # the settling figures read the output from the start
DCC_RELEASE = 40e-9  # the ILFD reaches full swing from the seed by about 30 ns at ss_hot
CYCLES = 50  # output cycles in each judged window
LOAD = "100f"
BAND = (0.48, 0.52)
NEAR_FINAL = 0.005  # settling band either side of the final duty

# The VCO is held at mid-rail, where the calibration leaves it at its preset
# band, and must run within this distance of the target.
TUNE_TOLERANCE_HZ = 25e6


def preset(name):
    """Band and DAC codes of corner NAME from the loop presets, with the run that chose them."""
    table = tomllib.loads((ROOT / "benches" / "loop_presets.toml").read_text())
    entry = table.get(name, {})
    codes = []
    for key in ("band", "dac"):
        code = entry.get(key)
        if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 15:
            raise MeasureError(f"benches/loop_presets.toml has no 4-bit {key} code for corner {name}")
        codes.append(code)
    return codes[0], codes[1], entry.get("made_by", "")


def deck(band, dac, stop, save_from, waves):
    band_bits = [(band >> bit) & 1 for bit in range(4)]
    dac_bits = [(dac >> bit) & 1 for bit in range(4)]
    return f"""
.include {ROOT}/spice/sarild.spice
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vdd}}
vvctrl vctrl 0 {{vdd/2}}
{chr(10).join(f"vband{bit} band{bit} 0 {{{band_bits[bit]}*vdd}}" for bit in range(4))}
{chr(10).join(f"vdac{bit} dac{bit} 0 {{{dac_bits[bit]}*vdd}}" for bit in range(4))}

* BIAS
xbias vdd 0 vdd ib_vco ib_buf ib_ilfd ib_cml ib_cp bias
xmcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

* VCO AND BUFFER
xvco tp tn vctrl band3 band2 band1 band0 ib_vco vdd 0 vco
xvco_tank tp tn vco_tank
xvco_buf tp tn inj inj_dummy ib_buf vdd 0 vco_buf
xvco_buf_load inj inj_dummy vdd vco_buf_load

* ILFD
xilfd inj ilfd_p ilfd_n vtune ta tb td ts ib_ilfd vdd 0 ilfd
xilfd_coils ta tb td ts vtune ilfd_coils
xilfd_dac dac3 dac2 dac1 dac0 vtune vdd 0 ilfd_dac

* CONVERTER, CORRECTOR AND LOAD
xcml2cmos ilfd_p ilfd_n clk_dcc clk_mmd ib_cml vdd 0 cml2cmos
cmmd clk_mmd 0 25f
xdcc clk_dcc clk_out vddd 0 dcc
cload clk_out 0 {LOAD}

* WIRE LOADS
cw_vctrl vctrl 0 10f
cw_inj inj 0 10f
cw_inj_dummy inj_dummy 0 10f
cw_ilfd_p ilfd_p 0 10f
cw_ilfd_n ilfd_n 0 10f
cw_clk_mmd clk_mmd 0 15f
cw_clk_dcc clk_dcc 0 15f
cw_vtune vtune 0 5f

* START
* The VCO's tank sits balanced at its operating point, so it gets one kick.
* The ILFD starts under injection from the thermal-level seed of the ilfd bench.
ikick tp tn pulse(0 4m 10p 20p 20p 200p 1)
{seed(TARGET_HZ)}
* The corrector's control node would start at a rail, where the operating
* point leaves it with no clock, and its 20 uA tail then slews 4.2 pF for
* about 300 ns before the output toggles. A switch holds it at vdd/2, the
* OTA's own reference, until DCC_RELEASE, so the run spends its time on the
* settled duty. The judgement still fails if the duty moves at the end.
vdcc_preset dcc_preset 0 {{vdd/2}}
vdcc_release dcc_release 0 pwl(0 1 {DCC_RELEASE:.6e} 1 {DCC_RELEASE + 1e-12:.6e} 0)
sdcc_preset xdcc.vctl dcc_preset dcc_release 0 preset_switch
.model preset_switch sw(vt=0.5 vh=0.1 ron=100 roff=1e13)

.option method=trap
.save v(tp) v(tn) v(ilfd_p) v(ilfd_n) v(clk_dcc) v(clk_out) i(vddd) v(xdcc.vctl)
.tran {STEP:.6e} {stop:.6e} {save_from:.6e} {STEP:.6e}
.control
run
wrdata {waves} v(tp)-v(tn) v(ilfd_p)-v(ilfd_n) v(clk_dcc) v(clk_out) i(vddd) v(xdcc.vctl)
.endc
"""


def main(cpu):
    spot = corner()
    folder = workdir("duty")
    vdd = spot["vdd"]
    band, dac, made_by = preset(spot["name"])
    print(f"corner {spot['name']} at {vdd} V and {spot['temp']} C")
    print(f"VCO band {band} and ILFD DAC code {dac} from benches/loop_presets.toml [{spot['name']}] ({made_by})")
    print(f"vctrl_v = {vdd / 2:.4f}")

    with cpu.part("chain"):
        run(deck(band, dac, STOP, SAVE_FROM, "duty.txt"), "duty", folder)
    time, (vco, ilfd, middle, out, supply, control) = increasing(*read_wrdata(folder / "duty.txt", 6))

    # CHAIN IN THE JUDGED WINDOW
    judged = time >= STOP - CYCLES / (TARGET_HZ / 2)
    f_vco = frequency(time[judged], vco[judged], 0.0, minimum_cycles=CYCLES)
    state = halving(time, ilfd, vco, CYCLES)
    print(f"vco_ghz = {f_vco / 1e9:.4f}")
    print(f"ilfd_swing_diff_peak_v = {np.ptp(ilfd[judged]) / 2:.3f}")
    print(f"ilfd_period_ratio = {state.period_ratio:.5f}")
    print(f"ilfd_drift_deg = {state.drift_deg:.3f}")

    # SETTLING INTO THE BAND
    print(f"DCC control node held at vdd/2 until {DCC_RELEASE * 1e9:.0f} ns; settling read from the start of the run")
    starts, duties = cycle_duties(time, out, vdd / 2)
    report_settling("dcc_settle_ns", settling(starts, duties, *BAND, CYCLES))

    # DUTY
    duty_in = steady_duty(time, middle, vdd / 2, CYCLES, STOP)
    duty_out = steady_duty(time, out, vdd / 2, CYCLES, STOP)
    current = -np.trapezoid(supply[judged], time[judged]) / (time[judged][-1] - time[judged][0])
    print(f"duty_in_pct = {duty_in * 100:.2f}")
    print(f"duty_pct = {duty_out * 100:.2f}")
    print(f"dcc_current_ma = {current * 1e3:.4f}")

    # SETTLING TO THE FINAL DUTY
    near = settling(starts, duties, duty_out - NEAR_FINAL, duty_out + NEAR_FINAL, CYCLES)
    report_settling("dcc_settle_half_pct_ns", near)
    print(f"dcc_ctrl_v = {np.mean(control[judged]):.4f}")

    if abs(f_vco - TARGET_HZ) > TUNE_TOLERANCE_HZ:
        raise MeasureError(f"the VCO runs at {f_vco / 1e9:.4f} GHz, more than {TUNE_TOLERANCE_HZ / 1e6:.0f} MHz "
                           f"from {TARGET_HZ / 1e9:.3f} GHz")
    if not state.locked:
        raise MeasureError(f"the ILFD is not locked at half the VCO over the judged window (period ratio "
                           f"{state.period_ratio:.5f}, drift {state.drift_deg:.2f} degrees)")


def report_settling(name, result):
    if result.settled:
        print(f"{name} = {result.time * 1e9:.1f}")
        if result.first_cycle:
            print(f"{name} is the start of the first whole output cycle, inside the band from there on")
    else:
        print(f"{name} not settled: {result.reason}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class CpuParts:
    """CPU seconds of the finished child processes, by part of a bench."""

    def __init__(self):
        self.parts = {}

    @contextmanager
    def part(self, name):
        before = cpu_seconds()
        try:
            yield
        finally:
            self.parts[name] = self.parts.get(name, 0.0) + cpu_seconds() - before

    def report(self, total=None):
        """Print cpu_PART_s for every part, then cpu_s, which must stay the log's last figure."""
        for name, value in self.parts.items():
            print(f"cpu_{name}_s = {value:.1f}")
        print(f"cpu_s = {cpu_seconds() if total is None else total:.1f}")


def run_bench(main, name):
    """Run MAIN with its CPU parts; a failed simulation or measurement ends the bench with exit 1."""
    parts = CpuParts()
    try:
        main(parts)
    except (MeasureError, SimulationError) as error:
        parts.report()
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    parts.report()


if __name__ == "__main__":
    run_bench(main, "duty")
