"""VCO tuning bench: every band code against vctrl, then drift over temperature at one code."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from sarild import measure, spice
from sarild import vco as tuning

COIL_NH = 1.2
TARGET_HZ = 100e6 * 2 * 15.96
SETTLE = 10e-9
STOP = 16.5e-9
STEP = 1 / (50 * 3.6e9)  # 50 steps a cycle at the top of the bank
MARGIN = 0.45  # pump compliance at each rail
CODES = range(16)
COLD, HOT = -40, 125
SENSE_MIN = 0.05  # volts the sensor diode must fall from COLD to HOT


def control_points(vdd):
    points = {MARGIN, 0.6, 0.75, 0.9, 1.05, 1.2, round(vdd / 2, 4), round(vdd - MARGIN, 4)}
    return sorted(points)


def buffer_present():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    paths = [netlist] if netlist else [spice.ROOT / "spice" / "vco_buf.spice"]
    for path in paths:
        if path and os.path.isfile(path) and ".subckt vco_buf" in open(path).read().lower():
            return True
    return False


def load_lines(with_buffer):
    if with_buffer:
        return ["Ibuf 0 ibuf 50u",
                "Vbuf vddbuf 0 {vdd}",
                "Xbuf tp tn outp outn ibuf vddbuf 0 vco_buf",
                "Coutp outp 0 20f",
                "Coutn outn 0 20f"]
    return ["Cloadp tp 0 30f", "Cloadn tn 0 30f"]


def core_lines(code, with_buffer, vctrl=0.9):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return ["Vvdd vdd 0 {vdd}",
            f"Vvctrl vctrl 0 {vctrl}",
            "Iib 0 ib 50u",
            *[f"Vband{bit} band{bit} 0 {{{bits[bit]}*vdd}}" for bit in range(4)],
            "Xvco tp tn vctrl band3 band2 band1 band0 ib vdd 0 vco",
            f"Xcoil tp tn coil l={COIL_NH}n f=3.2e9 q=10",
            *load_lines(with_buffer),
            "Ikick tp tn pulse(0 2m 10p 20p 20p 200p 1)",
            ".option method=trap"]


def deck(code, points, with_buffer):
    lines = [*core_lines(code, with_buffer), ".control"]
    for index, point in enumerate(points):
        lines += [f"alter vvctrl dc={point}",
                  f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
                  f"wrdata point{index}.data v(tp) v(tn) i(vvdd)"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def drift_deck(code, vctrl, with_buffer):
    # The header's .temp is overridden per transient. A diode at 1 uA outside
    # the VCO shows that the temperature really changed.
    lines = [*core_lines(code, with_buffer, vctrl),
             "Isense 0 sense 1u",
             "XMsense sense sense 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1",
             ".control"]
    for index, temp in enumerate((COLD, HOT)):
        lines += [f"option temp={temp}",
                  f"tran {STEP:.4g} {STOP:.4g} 0 {STEP:.4g}",
                  f"wrdata drift{index}.data v(tp) v(tn) i(vvdd) v(sense)"]
    lines += ["quit", ".endc"]
    return "\n".join(lines)


def measure_point(path, count=3):
    time, values = spice.read_wrdata(path, count)
    plus, minus, current = values[:3]
    try:
        frequency, swing = tuning.oscillation(time, plus - minus, SETTLE)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    window = time >= SETTLE
    supply = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    return frequency, swing, supply


def run_code(code, points, with_buffer, base):
    folder = base / f"code{code:02d}"
    folder.mkdir(exist_ok=True)
    spice.run(deck(code, points, with_buffer), f"vco_code{code:02d}", folder)
    return [measure_point(folder / f"point{index}.data") for index in range(len(points))]


def run_drift(code, vctrl, with_buffer, base):
    folder = base / "drift"
    folder.mkdir(exist_ok=True)
    spice.run(drift_deck(code, vctrl, with_buffer), "vco_drift", folder)
    frequency, sense = [], []
    for index in range(2):
        path = folder / f"drift{index}.data"
        frequency.append(measure_point(path, 4)[0])
        sense.append(spice.read_wrdata(path, 4)[1][3].mean())
    tuning.sensor_moved(sense[0], sense[1], SENSE_MIN)
    return frequency[0], frequency[1]


def main():
    spot = spice.corner()
    vdd = spot["vdd"]
    base = spice.workdir("vco")
    points = control_points(vdd)
    codes = list(CODES)

    # a comma list of codes on the command line runs only those, for design work
    if len(sys.argv) > 1:
        codes = [int(code) for code in sys.argv[1].split(",")]
    with_buffer = buffer_present()
    print("load: vco_buf with 20 fF outputs" if with_buffer else "load: 30 fF a side, no vco_buf found")

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda code: run_code(code, points, with_buffer, base), codes))

    frequency = np.array([[point[0] for point in result] for result in results])
    swing = np.array([[point[1] for point in result] for result in results])
    supply = np.array([[point[2] for point in result] for result in results])
    vctrl = np.array(points)
    low, high = MARGIN, round(vdd - MARGIN, 4)
    middle = round(vdd / 2, 4)

    with open(base / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vctrl", "frequency_ghz", "swing_v", "current_ma"])
        for row, code in enumerate(codes):
            for column, point in enumerate(points):
                writer.writerow([code, point, f"{frequency[row, column] / 1e9:.5f}",
                                 f"{swing[row, column]:.4f}", f"{supply[row, column] * 1e3:.4f}"])

    f_low, f_high = tuning.bank_span(vctrl, frequency, low, high)
    print(f"f_low_ghz = {f_low / 1e9:.4f}")
    print(f"f_high_ghz = {f_high / 1e9:.4f}")
    if len(codes) > 1 and np.all(np.diff(codes) == 1):
        print(f"overlap_min_pct = {tuning.overlap_min_pct(vctrl, frequency, low, high):.3f}")
        steps = tuning.code_steps_pct(vctrl, frequency, middle)
        print(f"code_step_pct_max = {steps.max():.3f}")
        print(f"code_step_pct_min = {steps.min():.3f}")

    row = tuning.nearest_code(vctrl, frequency, 3.2e9, middle)
    gain, flatness = tuning.kvco(vctrl, frequency[row], 0.6, 1.2)
    code, setting = tuning.setting_for(vctrl, frequency, TARGET_HZ, low, high)
    column = points.index(middle)
    print(f"kvco_code = {codes[row]}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"kvco_flatness_pct = {flatness:.2f}")
    print(f"cal_code = {codes[code]}")
    print(f"cal_vctrl_v = {setting:.4f}")
    print(f"swing_diff_peak_v = {swing[row, column]:.4f}")
    print(f"current_ma = {supply[row, column] * 1e3:.3f}")
    print(f"vctrl_range_low_v = {low:.2f}")
    print(f"vctrl_range_high_v = {high:.2f}")

    # DRIFT OVER TEMPERATURE
    cold, hot = run_drift(codes[row], middle, with_buffer, base)
    budget = tuning.drift_budget(gain, vdd, MARGIN)
    print(f"drift_code = {codes[row]}")
    print(f"f_cold_ghz = {cold / 1e9:.4f}")
    print(f"f_hot_ghz = {hot / 1e9:.4f}")
    print(f"drift_mhz = {(hot - cold) / 1e6:.2f}")
    print(f"drift_budget_mhz = {budget / 1e6:.2f}")


if __name__ == "__main__":
    main()
