# Sarild datasheet

Sarild is a 1.6 GHz spread-spectrum core-clock generator for SKY130 (sky130A). A 100 MHz reference
drives a fractional-N charge-pump PLL with an LC VCO at 3.2 GHz. A differential current-switching
Colpitts injection-locked divider (ILFD) halves the VCO, and its 4-bit varactor DAC is calibrated
together with the VCO band at start-up. The 1.6 GHz output passes a CML-to-CMOS converter and a
delay-line duty-cycle corrector (DCC). The control logic (sarild_ctrl, SystemVerilog on
sky130_fd_sc_hd) holds the MASH 1-1-1, the triangle generator, the calibration, the lock detector,
the start-up sequencer and the registers.

```
ref_in -> PFD -> CP -> LPF -- vctrl --> VCO 3.2G -> VCO_BUF -> ILFD /2 -> CML2CMOS -+-> DCC -> clk_out 1.6G
           ^                                                                         |
           +---- div_clk 100M <- MMD /12..20 <---------------------------------------+
                                    ^ ratio[4:0] on the falling edge of ref_clk
  sarild_ctrl on ref_clk: MASH 1-1-1, triangle, calibration, lock detect, sequencer, registers
```

Every figure in this sheet says where it comes from: "model" is the phase-domain model fitted to
block simulations made at the same corner in the same run, "transistors" a transistor-level
simulation in ngspice, "drawn" the extracted layout of the ILFD and its DAC. Unless a row names
another run, results are from the CI run given under Results.

## Pins

| pin | direction | description |
|---|---|---|
| ref_in | in | 100 MHz reference, CMOS, through a sky130_fd_sc_hd__buf_2 |
| clk_out | out | 1.6 GHz output of the DCC, CMOS |
| rst_n | in | asynchronous reset of the logic, active low |
| reg_we | in | register write enable, sampled on the rising edge of ref_clk |
| reg_addr[3:0] | in | register address |
| reg_wdata[23:0] | in | register write data |
| reg_rdata[23:0] | out | register read data, follows reg_addr without a clock |
| lock | out | loop locked (div_clk count within 1 over four 256-cycle windows) |
| lol | out | loss of lock since the last cal_start or reset, sticky |
| cal_done | out | calibration ended on a band and DAC code |
| cal_fail | out | calibration found no window, or lock did not follow it |
| vdd, vss | supply | 1.8 V and ground |

The logic and the analog blocks are joined inside the IP by ratio[4:0], band[3:0], dac[3:0], hold,
vco_en, ref_clk and div_clk. spice/sarild.spice is the analog level, with the coils and the kit
buffers on ref_in and the ratio bits.

## Registers

The registers are written on the rising edge of ref_clk while reg_we is high. doc/registers.md gives
every field and the start-up sequence.

| address | register | bits | reset |
|---|---|---|---|
| 0x0 | ratio_int | [4:0] | 16 |
| 0x1 | ratio_frac | [19:0] | 0 |
| 0x2 | spread_depth, peak deviation in ratio_frac LSBs | [16:0] | 84111 (0.50 %) |
| 0x3 | spread_step, LSBs a reference cycle | [7:0] | 53 (31.5 kHz) |
| 0x4 | control: spread_en, cal_start, manual band, manual DAC | [3:0] | 0 |
| 0x5 | band_manual, dac_manual | [3:0], [7:4] | 8, 8 |
| 0x6 | status: band, DAC, last count, cal_done, cal_fail, lock, lol | [21:0] | read only |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.71 | 1.80 | 1.89 | V |
| junction temperature | -40 | 27 | 125 | C |
| reference frequency | | 100 | | MHz |
| VCO working range | 3.15 | 3.2 | 3.25 | GHz |
| output frequency | 1.575 | 1.6 | 1.625 | GHz |
| divider word (ratio_int + ratio_frac) | 12 | 16 | 20 | |
| output load | | 100 | | fF |

The signoff corners are tt (1.80 V, 27 C), ss_hot (ss, 1.71 V, 125 C, resistors and capacitors high)
and ff_cold (ff, 1.89 V, -40 C, resistors and capacitors low). doc/crossings.md gives the blocks at
the opposite pairings, which are not all met.

## Results

Unless a row names another run, every figure below comes from the CI run of commit e2156b7 (`bash
.ci/run` on a clean clone, empty HOME, 8 cores, 2026-12-23), read from its logs in
build/signoff/sarild/spec/BENCH/CORNER/command.log. The ILFD and its DAC are simulated as extracted
from their layouts, every other block from its schematic with junction areas and estimated wire
loads.

| parameter (limit) | tt | ss_hot | ff_cold | unit | from |
|---|---|---|---|---|---|
| VCO lowest frequency over all bands (at most 3.15) | 2.8529 | 2.7201 | 2.9360 | GHz | vco bench, transistors |
| VCO highest frequency over all bands (at least 3.25) | 3.5284 | 3.4459 | 3.5721 | GHz | vco bench |
| smallest overlap of adjacent bands (at least 0.25) | 1.261 | 0.922 | 1.525 | % | vco bench |
| ILFD lowest locked input from the seed, calibrated codes (at most 3.10) | 3.0750 | 3.0980 | 3.0750 | GHz | ilfd bench, drawn ILFD |
| ILFD highest locked input from the seed, calibrated codes (at least 3.30) | 3.3250 | 3.3250 | 3.3250 | GHz | ilfd bench, drawn ILFD |
| ILFD: every calibrated code starts from the seed and locks in the 16 settling cycles (own row, 1) | 1 | 1 | 1 | | ilfd bench |
| ILFD: smallest DAC step between live codes (own row, at least 3; open) | 1.00 | 0.73 | 0.69 | counts | ilfd bench |
| loop bandwidth (0.7 to 1.4) | 0.957 | 0.943 | 1.103 | MHz | model |
| phase margin (at least 50) | 56.6 | 54.2 | 59.0 | deg | model |
| rms jitter, 10 kHz to 50 MHz (at most 2.5; stretch 1.8) | 1.415 | 1.307 | 1.898 | ps | model, estimate |
| reference spur at 100 MHz offset (at most -40) | -59.64 | -63.43 | -53.54 | dBc | spur bench, transistors |
| spread depth, peak to peak (0.45 to 0.55) | 0.5044 | 0.5046 | 0.5039 | % | model |
| cycles without lock over a spread cycle (at most 0) | 0 | 0 | 0 | | model |
| calibration ends in lock (1), band and DAC code | 1, 6, 5 | 1, 4, 4 | 1, 8, 4 | | model, RTL in Icarus |
| cold start, reset to lock (stretch, at most 100) | 142.88 | 222.20 | 125.92 | us | model, RTL in Icarus |
| output duty cycle, ten mismatch samples (48 to 52) | | 50.44 to 50.83 | | % | duty bench, transistors |
| closed loop on transistors locks (1) | 1 | 1 | 1 | | loop bench |
| transistor loop against the model (at most 20) | 5.76 | 13.17 | 5.94 | % of the step | loop bench |
| ten transistor cycles against the model (own row, at most 20) | 1.81 | 4.30 | 8.62 | % of the model's movement | loop bench |
| supply power with spreading on (at most 32) | 20.7136 | | | mW | power bench, transistors |
| logic: failed checks, cases, unknowns after reset | 0, 24, 0 | | | | logic bench, RTL |
| routed logic: worst setup, hold slack (at least 0), route violations | 0.3495, 0.2958, 0 | | | ns | flow bench |

The jitter and cold-start rows are printed by signoff as stretch goals. jitter_stretch (1.8 ps) is
met at tt and ss_hot and missed at ff_cold (1.898 ps), where the MASH's share is the largest of any
corner. The cold start misses at every corner, and its calibration part sets it (see below). The
ILFD's DAC step row is the project's own and is open (Open items).

## Injection-locked divider

The ILFD is a differential current-switching Colpitts pair with a tank of two 6.76 nH halves to ground and a
4-bit varactor DAC (ilfd_dac) on vtune, drawn in Magic (150 x 150 um, with the DAC 31.7 x 64.4 um).
The VCO buffer drives its injection gate through a 0.5 pF coupling capacitor and a tuned load, a
13.9 nH coil from each buffer output to vdd. Two 20 nH widening coils resonate the injection
device's drain and source. All coils lie outside the drawn cells. Every lock and count probe starts
the divider from a 0.1 fC differential seed across the tank, at two phases, and judges lock on 50
output cycles after at most 160 ns, the calibration's 16 settling cycles (README, ILFD start,
injection and coils).

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| codes the calibration ends on at 3.162, 3.192, 3.222 GHz | 4, 4, 5 | 5, 5, 6 | 4, 4, 4 | |
| lowest locked input from the seed, by code | 3.0750 (search end) | 3.0859 (5), 3.0980 (6) | 3.0750 (search end) | GHz |
| latest start of a calibrated code from the seed | 21.2 | 36.4 | 15.5 | ns |
| start-up gain without injection, code 0 to 15 | 0.970 to 1.906 | 0.845 to 1.442 | 1.035 to 2.304 | |
| smallest DAC step between live codes | 6.23 | 4.54 | 4.33 | MHz |
| injection gate amplitude at 3.192 GHz (at least 0.45) | 0.611 | 0.525 | 0.684 | V |
| replica headroom | 0.186 | 0.186 | 0.219 | V |
| ILFD current, VCO buffer current | 2.131, 0.854 | 2.598, 0.742 | 1.698, 1.001 | mA |
| hold range of the drawn ILFD alone at the preset code (ilfd_drawn_lock_span, at least 200) | 346.3 | 342.6 | 400.0 (sweep reach) | MHz |

With the VCO core and tank in place of the bench's sine drive, the lower edge moved by 0.1 MHz at
ss_hot and 3.6 MHz at tt (`make ilfd-drive`, doc/ilfd_drive.md).

## Loop

The loop is a type-II charge-pump loop with a passive filter (R1 and C1 in series, C2 across them,
and an R3, C3 pole after them) and a 1-1-1 MASH on a divider word of 15.96 at 3.192 GHz. Each
corner's model is fitted to that corner's block benches in the same run.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| Kvco at the operating point, local minimum to maximum | 109.63, 98.48 to 112.41 | 116.14, 97.85 to 117.92 | 117.43, 85.27 to 118.81 | MHz/V |
| operating vctrl | 0.7885 | 0.8762 | 0.9113 | V |
| pump up, down, offset current at the operating vctrl | 99.75, 100.00, 25.02 | 79.11, 79.37, 19.87 | 125.47, 125.72, 31.46 | uA |
| filter R1, C1, C2 | 19.889, 100.09, 2.224 | 23.918, 111.85, 2.497 | 16.590, 88.85, 1.968 | kOhm, pF, pF |
| filter R3, C3 | 9.880, 1.370 | 11.910, 1.099 | 8.244, 1.231 | kOhm, pF |
| transistor loop: settle time of the settling run | 0.851 | 0.721 | 0.962 | us |

## Jitter and phase noise

The jitter is an estimate. ngspice has no periodic noise analysis, so the device noise comes from
.noise at the blocks' bias points, the VCO's from its impulse sensitivity in a kicked transient, the
edges' from noise over slew, and the MASH's from its quantisation through the loop. The DCC's
comes from .noise of its stages at their bias points over their slew, and the ILFD's from its
free-running .noise filtered by its injection bandwidth (doc/jitter.md).

| source (ps rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| VCO | 0.937 | 0.824 | 1.107 |
| MASH quantisation | 0.913 | 0.774 | 1.461 |
| charge pump | 0.504 | 0.599 | 0.469 |
| filter R1 | 0.125 | 0.167 | 0.102 |
| filter R3 | 0.097 | 0.134 | 0.078 |
| DCC | 0.079 | 0.137 | 0.052 |
| MMD | 0.048 | 0.077 | 0.034 |
| reference buffer | 0.039 | 0.039 | 0.041 |
| ILFD | 0.018 | 0.018 | 0.018 |
| VCO buffer | 0.002 | 0.003 | 0.002 |
| CML2CMOS | 0.003 | 0.004 | 0.002 |
| total | 1.415 | 1.307 | 1.898 |

The VCO and the MASH set the total. At ff_cold the pump current is highest and the bandwidth
widest, so the MASH's noise, which rises at 40 dB a decade in phase, is least filtered there. A
further filter pole, or a pump current that does not rise at the fast corner, would bring the
stretch row in at ff_cold, where it now misses by 0.098 ps. The VCO's share there rose from 0.995 to
1.107 ps since the CI run of dc171d8, when the buffer's tuned load replaced its resistors.
At tt the output phase noise is -101.69 dBc/Hz at 100 kHz, -106.77 at 1 MHz and
-117.68 at 10 MHz (plots/phase_noise_tt.png).

## Spread spectrum

The triangle generator moves the fractional word down from the programmed ratio and back, by
spread_step LSBs each reference cycle, so that the output frequency falls by spread_depth and
returns once a period. The model runs the logic's own word sequence through the fitted loop for one
whole triangle, and the output frequency is compared with the frequency that the programmed words
ask for, point by point.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| depth, peak to peak | 0.5044 | 0.5046 | 0.5039 | % |
| rate, model against programmed | 31.511, 31.506 | 31.522, 31.506 | 31.506, 31.506 | kHz |
| largest difference from the programmed triangle | 99.7 | 104.1 | 84.1 | ppm |
| vctrl over the triangle | 0.641 to 0.789 | 0.737 to 0.876 | 0.774 to 0.911 | V |
| cycles with lock deasserted | 0 | 0 | 0 | |

The largest difference from the triangle comes at its turning points, where the loop's bandwidth
rounds the corner (plots/spread_profile_tt.png). The 0.5 % of 3.192 GHz that the triangle spans is
16 MHz, well inside the ILFD's lock range at its calibrated code.

## Calibration and lock timing

After reset the sequencer enables the bias and the VCO, waits 1 us and calibrates with hold high
and the divider word at 16. The calibration searches the 16 bands by bisection. At each trial band
it sweeps the ILFD's DAC from the code that the band predicts and counts div_clk over 256
reference cycles after 16 cycles of settling; a window is a run of three or more codes whose counts
lie within 1 of each other, and its count steers the search. After four trial bands the two bands
either side of the aim are counted again over 512 cycles and the nearer is kept. The sequencer then
applies the codes and releases hold, and lock is asserted once the accumulated divider count stays
within 1 over four 256-cycle windows. doc/registers.md gives the sequence in full. The model times
each part with the RTL in Icarus around the plant fitted at its corner.

| part (us) | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias start-up | 2.00 | 2.00 | 2.00 |
| VCO start-up | 1.01 | 1.01 | 1.01 |
| calibration | 127.02 | 206.34 | 110.06 |
| settling after calibration | 2.56 | 2.56 | 2.56 |
| lock detection | 10.31 | 10.31 | 10.31 |
| total, reset to lock | 142.88 | 222.20 | 125.92 |
| counts read by the calibration | 43 | 71 | 37 |

Every count takes its 256-cycle window and its settling, close to 3 us, so the
43 counts of the calibration at tt make up nearly all of the cold start. At ss_hot every code that
the model counts locks, so the band search falls back to full DAC passes, each of which reads all
16 codes to keep the longest run. The stretch goal of
100 us needs about 28 counts or fewer, for example shorter windows for the trial bands or a DAC
sweep that stops once a window has both its ends.

## Duty-cycle corrector

The DCC holds the average of clk_out at vdd/2 with a slow loop on a current-starved falling edge.
doc/dcc.md gives the circuit and every run in full.

| figure | tt | ss_hot | ff_cold | unit | run |
|---|---|---|---|---|---|
| input duty range that the output still corrects into 48 to 52 % | 32.50 to 63.83 | 29.18 to 66.95 | 38.72 to 61.26 | % | dcc_range bench, by hand, 2026-12-21 |
| output duty from 40 to 60 % input | 50.55 to 50.81 | 50.55 to 50.72 | 49.73 to 50.84 | % | dcc_range bench, by hand |
| settling into 48 to 52 %, control node released from vdd/2 at 20 ns | 66.3 | 95.1 | 23.1 | ns | duty bench, nominal, by hand |
| settling to within 0.5 points of the final duty, same start | 99.5 | 120.2 | 77.0 | ns | duty bench, nominal, by hand |
| settling into 48 to 52 % from the operating point (cold), 50 % input | 314.9 | 439.1 | 207.0 | ns | dcc_range bench, by hand |
| duty at the DCC input, output duty, nominal | 48.13, 50.77 | 48.82, 50.67 | 47.23, 50.78 | % | duty bench, nominal, by hand |
| duty at the DCC input, output duty, ten mismatch samples | | 47.87 to 49.62, 50.44 to 50.83 | | % | duty bench, CI run |
| settling into 48 to 52 %, ten mismatch samples, corrector released at 40 ns | | 117.1 to 135.3 | | ns | duty bench, CI run |
| supply current at 1.6 GHz into 100 fF, ten samples | | 0.5883 to 0.5933 | | mA | duty bench, CI run |

The duty bench holds the control node at vdd/2 through a switch until 40 ns (20 ns in the nominal
runs by hand, when the ILFD was started by a kick), so its settling figures hold for that start. From the operating point the OTA slews its 4.2 pF for 200 to 400 ns
first (the cold rows).

## Power

Measured by the power bench at tt with spreading on: the whole chip on transistors at 3.2 GHz for
three reference cycles, and the logic as the flow's routed sky130_fd_sc_hd netlist with its routed
wire capacitance on the kit's transistor models, from a state taken halfway up the first ramp of
the triangle. doc/power.md gives the method.

| share (mW) | budget | measured |
|---|---|---|
| VCO | 5.4 | 6.6640 |
| VCO buffer, with its tuned load | 3.6 | 1.5410 |
| ILFD and DAC | 3.2 | 3.9323 |
| CML2CMOS | 1.8 | 1.5183 |
| DCC, clk_out into 100 fF | 2.7 | 1.1462 |
| MMD | 1.4 | 0.2906 |
| bias | | 0.6643 |
| PFD, pump and filter | | 0.4200 |
| reference and ratio buffers | | 0.0094 |
| logic, routed netlist (5279 cells, 56644 transistors, 19.462 pF of wire) | 2.0 | 4.5275 |
| total (limit 32) | 21.3 | 20.7136 |

The VCO buffer's share fell from 3.5381 mW (CI run of dc171d8) when its resistive loads gave way to
the tuned load (13.9 nH coils outside the cell) and its tail to a mirror of 8 (0.85 mA at tt).

## Logic

sarild_ctrl goes through the kit's stock OpenROAD flow for sky130hd at 100 MHz (flow/), timed at
ss, 1.60 V, 100 C and ff, 1.95 V, -40 C with a 5 % derate and routed. doc/flow.md gives the
settings.

| figure | value |
|---|---|
| worst setup slack, slow corner | 0.3495 ns |
| worst setup slack, fast corner | 1.9937 ns |
| worst hold slack, slow corner | 0.3849 ns |
| worst hold slack, fast corner | 0.2958 ns |
| detailed-route violations | 0 |
| cells, without fill and tap | 5282 |
| cell area, without fill and tap | 50439.63 um2 |
| core area | 106903 um2 |

Every write to a register reaches the divider word three reference cycles later, because the
MASH and the calibration's comparisons are pipelined to meet setup at the slow corner.

## Open items

signoff/pending lists every figure not yet met, each with its best figure and reason. In short: the
ILFD's DAC steps (the project's own row ilfd_dac_step), the budget line of the ILFD's injection gate
at ss, 1.71 V, -40 C, Kvco flatness at ss_hot and ff_cold, the blocks at the opposite pairings of
process, supply, temperature and passives (doc/crossings.md), and CI's CPU time. The stretch rows
are missed as given above: cold_start at every corner, jitter_stretch at ff_cold. `signoff run
--release` on ec77836, outside CI, ended with SIGNOFF PASS for the whole IP and for the drawn ILFD
and DAC (README, Release check); it has not been run since.

## Plots

| plot | what it shows | run |
|---|---|---|
| plots/vco_tuning.png | every band code against vctrl at each corner | vco bench at each corner, CI run of e2156b7 |
| plots/lock_tt.png, plots/settle_tt.png | the ten transistor cycles and the settling run against the model | loop bench at tt, CI run of e2156b7 |
| plots/phase_noise_tt.png | output phase noise by source at tt, model | model bench at tt, CI run of e2156b7 |
| plots/spread_profile_tt.png | output frequency over one triangle, model against the programmed words | model bench at tt, CI run of e2156b7 |
| plots/ilfd_layout.png, plots/ilfd_dac_layout.png | the drawn ILFD and its DAC | `make layout-plots` |

`make plots` draws the first three kinds from the benches' printed figures (plots/draw.py).
