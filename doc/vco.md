# VCO

The VCO is an LC oscillator at 3.2 GHz on the 1.2 nH coil, which is placed outside the block on tp and tn. An nfet-only cross-coupled pair (120 um each, l=0.15) sets the negative resistance. Two pfet current sources, each ten times the 150 uA diode mirrored from ib, feed the pair from vdd. The tank common mode is one nfet Vgs, so the core keeps its current when both thresholds are high (ss, 1.71 V, -40 C).

Coarse tuning is a 4-bit binary bank of switched mim capacitors (lsb about 160 fF a side). A high band bit adds its capacitor and lowers the frequency. Fine tuning is four ac-coupled nfet varactor segments with vctrl on source and drain. Each gate is fed from its own tap, so the C-V steps are spread over the control range and Kvco stays flat. The top segment sits on vdd. The three lower taps come from a resistor divider whose bottom is two diode-connected nfets, so they fall with temperature about as the varactor threshold does.

| Port | Direction | Notes |
|---|---|---|
| tp, tn | inout | tank nodes, coil between them |
| vctrl | in | from the loop filter, 0.45 V to vdd - 0.45 V |
| band3 to band0 | in | bank code, full-swing CMOS, high adds capacitance |
| ib | in | 50 uA sourced into the block |
| vdd, vss | supply | |

## Results

The vco bench sweeps every code at eight control points and prints the figures below. It then runs the code nearest 3.2 GHz at vctrl = vdd/2 at -40 C and at 125 C, with the corner's own process and supply. The temperature is set in the control block with `option temp`. A diode-connected nfet outside the VCO must fall by 50 mV or more between the two runs, so a deck in which the temperature did not change fails. The drift budget is Kvco x (vdd/2 - 0.45 V) - 22.5 MHz (nearest band) - 8 MHz (half the spread).

Figures from `signoff sim signoff/sarild.toml vco --corner <corner> --out build/signoff/vco2c_<corner>`, schematic with vco_buf as load:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 2.7775 | 2.6285 | 2.9497 |
| f_high_ghz | 3.7651 | 3.566 | 3.988 |
| overlap_min_pct | 0.913 | 0.372 | 1.346 |
| code_step_pct_max | 2.308 | 2.384 | 2.218 |
| kvco_code | 7 | 4 | 10 |
| kvco_mhz_per_v | 116.08 | 107.49 | 117.7 |
| kvco_flatness_pct | 4.55 | 10.51 | 5.56 |
| cal_code | 7 | 4 | 11 |
| cal_vctrl_v | 0.8463 | 0.694 | 1.112 |
| swing_diff_peak_v | 0.5026 | 0.4739 | 0.5711 |
| current_ma | 3.955 | 3.799 | 4.918 |
| f_cold_ghz (-40 C) | 3.2026 | 3.22 | 3.2215 |
| f_hot_ghz (125 C) | 3.1931 | 3.2099 | 3.1987 |
| drift_mhz | -9.57 | -10.15 | -22.71 |
| drift_budget_mhz | 21.73 | 13.03 | 27.76 |

The drift runs of ss_hot and tt cover the calibration point of the review's drift case (1.71 V, -40 C). A separate run at tt, 1.71 V and -40 C (code 7, 0.855 V) started with 3.18 mA.

## Open points

- Kvco flatness at ss_hot is 10.5% against the 10% aim. The gain falls above 1.05 V, where the top segment on vdd has finished its step.
- The core draws 3.8 to 4.9 mA at the corners (5.7 mA at ff and 125 C) against 3 mA planned. The pfet sources carry about 30% more than their ratio at tt.
- The top varactor segment does not track temperature, so ff keeps most of its drift (82% of its budget).
- The overlap at ss_hot is 0.37% against a 0.25% limit, after the bank was enlarged for the mim corner.
