"""Output duty cycle: the VCO, its buffer and the injection-locked ILFD drive CML2CMOS and the DCC into 100 fF."""

import resource
import sys
import tomllib
from contextlib import contextmanager

import numpy as np

from sarild.duty import cycle_duties, halving, settling, steady_duty
from sarild.measure import MeasureError, frequency
from sarild.mmd import increasing
from sarild.spice import ROOT, SimulationError, corner, read_wrdata, run, workdir

TARGET_HZ = 3.192e9
STEP = 1 / (50 * TARGET_HZ)
STOP = 270e-9  # the ten ss_hot samples of the CI run of 397c8cc read within 0.06 points of their 340 ns duty
SAVE_FROM = 0.0  # the settling figures read the output from the start
DCC_RELEASE = 20e-9  # the ILFD runs at full swing from the first 20 ns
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
* Both tanks sit balanced at their operating points, so each gets one kick.
ikick tp tn pulse(0 4m 10p 20p 20p 200p 1)
ikick_ilfd 0 ta pulse(0 5m 0 10p 10p 300p 1)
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


# ILFD ALONE
# The mmd bench drives its divider from these, with the ILFD free-running or
# injected by a stand-in for the VCO buffer (its 250 Ohm load and 0.5 V swing).
VCO_HZ = 3.2e9
FREE_STEP = 1 / VCO_HZ / 50
FREE_STOP = 40e-9
MIN_SWING = 0.1  # V, differential peak of a running ILFD
BUFFER_OHMS = 250
BUFFER_SWING = 0.5  # peak to peak


def dac_code(name):
    return preset(name)[1]


def ilfd_source(code, injection_hz):
    """Bias, the ILFD at DAC CODE driven by the buffer stand-in, and its wire loads."""
    bits = [(code >> bit) & 1 for bit in range(4)]
    middle = f"{{vdd - {BUFFER_SWING / 2}}}"
    swing = BUFFER_SWING / 2 if injection_hz else 0
    return f"""
.include {ROOT}/spice/sarild.spice
vdd vdd 0 {{vdd}}
xbias vdd 0 vdd nc_vco nc_buf ib_ilfd ib_cml nc_cp bias

* INJECTION
vsp sp 0 sin({middle} {swing} {injection_hz or VCO_HZ:.6e})
rsp sp inj {BUFFER_OHMS}
cw_inj inj 0 10f

* ILFD
xilfd inj ilfd_p ilfd_n vtune ta tb td ts ib_ilfd vdd 0 ilfd
xcoils ta tb td ts vtune ilfd_coils
xdac c3 c2 c1 c0 vtune vdd 0 ilfd_dac
{chr(10).join(f"vc{bit} c{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(4))}
cw_vtune vtune 0 5f
cw_ilfd_p ilfd_p 0 10f
cw_ilfd_n ilfd_n 0 10f
ikick 0 ta pulse(0 5m 0 10p 10p 300p 1)
"""


def free_running(folder, code):
    """Frequency, differential peak swing and common mode of the free-running ILFD at CODE, loaded by CML2CMOS."""
    text = f"""
{ilfd_source(code, 0)}
xconv ilfd_p ilfd_n clk_dcc clk_mmd ib_cml vdd 0 cml2cmos
cw_dcc clk_dcc 0 15f
cmmd clk_mmd 0 25f
.option method=trap
.tran {FREE_STEP:.6e} {FREE_STOP:.6e} 0 {FREE_STEP:.6e}
.control
run
wrdata free.txt v(ilfd_p) v(ilfd_n)
.endc
"""
    run(text, "free", folder)
    time, (plus, minus) = increasing(*read_wrdata(folder / "free.txt", 2))
    late = time > FREE_STOP - 10e-9
    swing = np.ptp((plus - minus)[late]) / 2
    if swing < MIN_SWING:
        raise MeasureError(f"the ILFD at code {code} does not run ({swing:.3f} V differential peak)")
    found = frequency(time, plus - minus, 0.0, start=FREE_STOP / 2, minimum_cycles=15)
    common = float(np.mean((plus + minus)[late]) / 2)
    return found, swing, common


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
