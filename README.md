# Sarild

Sarild is a 1.6 GHz spread-spectrum core-clock generator for SKY130 (sky130A), delivered as
transistor-level IP. A 100 MHz reference drives a fractional-N charge-pump PLL whose LC VCO runs at
3.2 GHz. A differential current-switching Colpitts injection-locked divider (ILFD) halves the VCO to
the 1.6 GHz core clock, and its 4-bit varactor DAC is calibrated together with the VCO band. The
output passes a CML-to-CMOS converter and a delay-line duty-cycle corrector.

```
                 hold (pump node, PFD reset)   band[3:0]              dac[3:0]
ref_clk -> PFD -> CP -> LPF -- vctrl --> VCO 3.2G -> VCO_BUF -> ILFD /2 -> CML2CMOS -+-> DCC -> clk_out 1.6G
            ^                                                                        |
            +---- div_clk 100M <- MMD /12..20 (TSPC-first 2/3 chain) <---------------+
                                     ^ ratio[4:0], registered on the falling edge of ref_clk
   sarild_ctrl (SystemVerilog on ref_clk): MASH 1-1-1, joint band and DAC calibration, lock detector,
   sequencer, triangle spread, registers; bias (beta multiplier) feeds every block
```

## Status

Every block runs at tt, ss_hot and ff_cold and the loop locks on transistors at all three. The ILFD
and its DAC are drawn in Magic, and every bench simulates their extracted netlists. The control
logic goes through the kit's stock OpenROAD flow, and the power bench runs its routed netlist on
the kit's transistors. The last CI run (`bash .ci/run` on a clean clone of commit dc171d8, empty
HOME, 8 cores, 2026-12-22) ended with `SIGNOFF PASS ilfd` for the drawn blocks alone and `SIGNOFF
PASS sarild` for the whole IP: all 24 of its spec items passed (the 23 rows of the specification
and the project's own model_tracking row), its three planted faults were caught, and the layout
fault was caught in signoff/ilfd.toml. Of the two stretch rows, which gate nothing, cold_start
misses at every corner and jitter_stretch is met at every corner, at ff_cold by 2 fs. signoff/pending
lists everything not met: three block figures that stand after three or more recorded attempts
(ILFD DAC steps, ILFD start-up gain, Kvco flatness), the misses at the crossings, CI's CPU time and
the third review's findings on the ILFD's range that are still open (E9 to E11;
doc/design_review.rst). doc/datasheet.md is the datasheet, and the release check below gives what
`signoff run --release` leaves open.

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off.

## Release check

`signoff run --release` ran once outside CI, in the clean clone of ec77836 (the commit before the
loop bench's start in lock, third review E12) right after its CI run, on 2026-12-22:
signoff/sarild.toml ended with `SIGNOFF PASS sarild` (23 of 23 spec items, 3 of 3 faults, 35
minutes 46 s of wall time and 184.5 CPU-minutes) and signoff/ilfd.toml with `SIGNOFF PASS ilfd` (6
checks passed). Every row's value in its values.csv was the same as in that commit's CI run. The CI
run of 46af583 differed from it only in the loop bench's figures (model_agreement 12.37 and 10.42 %
at tt and ff_cold instead of 10.62 and 8.72). The CI run of dc171d8 changed the logic, the model bench and the loop bench (third review E1
to E3, E5 to E7), and the release check has not been run on it. The release check's notes left
open only the two stretch rows, which gate nothing:

- jitter_stretch: 1.815 ps rms at ff_cold against 1.8 (model estimate); the MASH's noise is the
  source to cut (Stretch rows, below).
- cold_start: 137.22, 168.16 and 125.91 us at tt, ss_hot and ff_cold against 100 (model with the
  RTL); the calibration's counts set it.

The project's own open items in signoff/pending, none of them a row of the specification's limits,
stand as before:

| item | state | why it is still open |
|---|---|---|
| ilfd-dac-steps | 4.6, 6.2 and 4.3 MHz against a 19 MHz budget | the usable vtune span covers 140 to 290 MHz of map; three recorded attempts (doc/failures/ilfd-dac-steps.md) |
| ilfd-start-gain | lowest 0.95, 0.82 and 1.01 against a budget of 2 | wide lock appears only where the gain is 1.0 to 1.2; six recorded attempts (doc/failures/ilfd-start-margin-against-lock-range.md, doc/failures/ilfd-extracted-map-low.md) |
| vco-kvco-flatness | 8.5, 10.5 and 17.0 % against 10 % | the swing follows the flat tail reference; the attempts in doc/failures/vco-kvco-roll-off.md and doc/failures/vco-kvco-swing.md |
| crossings | ILFD misses at the four crossings, MMD at ratio 12 at ss, 1.71 V, -40 C | run on the schematic ILFD and not repeated on the drawn one (doc/crossings.md) |
| ci-cpu-budget | 224.9 CPU-minutes against 200 (CI run of dc171d8) | the extracted ILFD in the ilfd and loop benches at every corner, the model bench's runs with the ILFD as the buffer's load, and the flow; next cuts in doc/failures/ci-cpu-budget.md |

The third review's open findings joined signoff/pending after the release check. Those of E1 to
E3 and E5 to E7 have since been built and left it; review-e9, review-e10 and review-e11 remain.

## Results

Every figure below comes from the CI run named above, at the corner of its column. The ILFD and
its DAC are simulated as extracted from their layouts (capacitance only, see Layout), every other
block from its schematic with junction areas and estimated wire loads. "model" marks a row that the
phase-domain model gives from block measurements made in the same run; the others are read from
transistor simulations. signoff's own table (build/signoff/sarild/spec/values.csv) marks these rows
"schematic" because most blocks in each bench are; the ILFD and DAC in them are the extracted ones. Each bench's log is build/signoff/sarild/spec/BENCH/CORNER/command.log
(duty: ss_hot_sample_N).

| row (limit) | tt | ss_hot | ff_cold | bench, kind |
|---|---|---|---|---|
| vco_range_low (at most 3.15 GHz) | 2.8537 | 2.7195 | 2.9385 | vco, transistors |
| vco_range_high (at least 3.25 GHz) | 3.5274 | 3.4456 | 3.5707 | vco, transistors |
| vco_code_overlap (at least 0.25 %) | 1.273 | 0.933 | 1.529 | vco, transistors |
| ilfd_lock_low (at most 3.10 GHz) | 3.0750 | 3.0860 | 3.0750 | ilfd, transistors, drawn ILFD |
| ilfd_lock_high (at least 3.30 GHz) | 3.3250 | 3.3167 | 3.3250 | ilfd, transistors, drawn ILFD |
| ilfd_drawn_lock_span (at least 200 MHz, signoff/ilfd.toml) | 354.1 | 308.3 | 400.0 (sweep reach) | ilfd_alone, drawn ILFD and DAC |
| bandwidth (0.7 to 1.4 MHz) | 0.944 | 0.932 | 1.076 | model |
| phase_margin (at least 50 deg) | 56.8 | 54.4 | 59.4 | model |
| jitter (at most 2.5 ps rms, estimate) | 1.406 | 1.278 | 1.798 | model |
| jitter_stretch (at most 1.8 ps rms, stretch) | 1.406 | 1.278 | 1.798 | model |
| reference_spur (at most -40 dBc) | -59.85 | -63.60 | -53.81 | spur, transistors |
| spread_depth (0.45 to 0.55 %) | 0.5044 | 0.5046 | 0.5039 | model |
| spread_lock (at most 0 cycles) | 0 | 0 | 0 | model |
| calibration (at least 1) | 1 (band 7, DAC 4) | 1 (band 4, DAC 4) | 1 (band 8, DAC 4) | model, RTL in Icarus |
| cold_start (at most 100 us, stretch) | 137.23, missed | 244.66, missed | 125.92, missed | model, RTL in Icarus |
| duty_cycle (48 to 52 %, ss_hot, 10 mismatch samples) | | 50.18 to 50.92 | | duty, transistors |
| power (at most 32 mW, tt) | 22.7125 | | | power, transistors with the routed logic |
| lock_typical (at least 1, tt) | 1 | | | loop, transistors |
| lock_corners (at least 1) | 1 | 1 | 1 | loop, transistors |
| model_agreement (at most 20 %) | 5.82 | 12.70 | 6.03 | loop, transistors against model |
| model_tracking (own row, at most 20 %) | 1.75 | 7.56 | 9.11 | loop, ten transistor cycles against model |
| logic_failures (at most 0) | 0 | | | logic, RTL |
| logic_cases (at least 8) | 24 | | | logic, RTL |
| logic_reset_unknowns (at most 0) | 0 | | | logic, RTL |
| flow_setup_slack (at least 0 ns) | 0.3495 | | | flow, routed logic, worst of slow and fast |
| flow_hold_slack (at least 0 ns) | 0.2958 | | | flow, routed logic, worst of slow and fast |
| flow_route_violations (at most 0) | 0 | | | flow, detailed route |

The ilfd bench stops its edge search 25 MHz past each row limit, so 3.075 and 3.325 GHz mean that
the calibrated codes still locked there.

### Stretch rows

Both stretch rows are printed from the model at every corner and do not fail signoff.

- jitter_stretch is met at every corner, at ff_cold by 2 fs (1.798 ps against 1.8), which is
  within the estimate's own spread. The source to cut is the MASH's quantisation noise (1.415 ps
  rms at ff_cold, against the VCO's 0.995 and the pump's 0.467). At ff_cold the pump current and
  the bandwidth are at their highest, so the MASH's noise, which rises at 40 dB a decade in phase,
  is least filtered. A further filter pole above the bandwidth, or a pump current that does not
  rise at the fast corner, is the change to make; neither has been tried.
- cold_start misses at every corner (137.23, 244.66 and 125.92 us). The calibration sets it
  (121.37 us of the 137.23 at tt and 228.80 of the 244.66 at ss_hot): it reads 41, 79 and 37
  counts of about 3 us each at tt, ss_hot and ff_cold. At ss_hot every code that the model counts
  locks, so the band search falls back to full DAC passes, which now read all 16 codes to keep the
  longest run (third review E7). Elsewhere each
  trial band sweeps a DAC window that is 10 to 12 codes wide at 3.192 GHz. Bias start-up, the VCO
  wait, settling and lock detection add about 16 us at tt. The 100 us goal needs about 28
  counts or fewer. The datasheet gives every part.

### The loop bench at each corner

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| VCO at the fitted vctrl (GHz); start vctrl of the held and released runs (V) | 3.19118; 0.8697 | 3.19251; 0.9656 | 3.19143; 0.9141 |
| fitted Kvco (MHz/V); VCO step: gain in the first and third reference cycle (%), slow part (%, ns) | 104.94; 93.4, 98.5; 6.1, 18.1 | 112.51; 94.7, 98.3; 5.2, 21.9 | 99.47; 92.0, 98.1; 7.1, 19.6 |
| fitted pump gain (uA) | 99.74 | 79.08 | 125.46 |
| fitted CML2CMOS and MMD delay (ps) | 340.7 | 423.3 | 278.8 |
| lock point, predicted / measured (ps) | 2425.8 / 2424.4 | 2466.0 / 2477.8 | 2444.0 / 2439.8 |
| settling run: locked, settle time (us) | 1, 0.861 | 1, 0.731 | 1, 0.962 |
| settling run: error from lock point, drift over the last 50 cycles (ps) | 5.67, 6.53 | 14.54, 3.65 | 9.34, 8.04 |
| ten cycles: largest deviation from word times ILFD period (%) | 0.0037 | 0.0033 | 0.0039 |
| ten cycles: ILFD wander (VCO cycles, at most 0.05) | 0.0054 | 0.0128 | 0.0040 |
| ten cycles: held (at most 5 either way) / released / model slope (ps a cycle) | -0.38 / -11.61 / -11.11 | 3.18 / -6.76 / -9.13 | -1.76 / -17.02 / -13.80 |
| ten cycles: start from the nominal step (ps, at most 50); model's movement for the nominal step (ps) | 0.0; -97.4 | -0.1; -80.8 | 0.6; -119.7 |
| ten cycles: vctrl step (mV) | 55.8 | 53.3 | 67.7 |
| step_error_pct, settling run / ten cycles | 5.82 / 0.34 | 12.70 / 1.22 | 6.03 / 2.18 |
| model_tracking_pct | 1.75 | 7.56 | 9.11 |
| locked | 1 | 1 | 1 |

`plots/lock_tt.png` (the ten cycles on transistors) and `plots/settle_tt.png` (the settling run
against the model) were written by the loop bench at tt in the CI run named above; `make loop`
writes them again and copies them to plots/.

### Block figures without a row

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| VCO calibrated code, Kvco (MHz/V), flatness 0.6 to 1.2 V (%) | 6, 105.9, 8.48 | 4, 106.1, 10.50 | 8, 103.0, 16.96 | vco bench, CI run above |
| VCO drift at a fixed code, -40 to 125 C (MHz), budget | +7.04, 23.63 | -17.26, 32.99 | +25.66, 30.67 | vco bench, CI run above |
| VCO differential peak swing (V), core current (mA) | 1.009, 3.74 | 0.749, 2.69 | 1.190, 4.83 | vco bench, CI run above |
| ILFD calibrated code, smallest DAC step (MHz), lowest start-up gain, codes that do not start alone | 5, 4.63, 0.945, none | 5, 6.17, 0.821, 0 to 2 | 4, 4.33, 1.010, none | ilfd bench, CI run above, drawn ILFD |
| ILFD and VCO buffer current (mA) | 2.13, 1.97 | 2.60, 1.60 | 1.70, 2.05 | ilfd bench, CI run above, drawn ILFD |
| pump static phase offset (ps), spur bench | 2409 | 2423 | 2444 | spur bench, CI run above |
| pump up / down / offset current (uA) | 99.74 / 100.06 / 25.04 | 79.11 / 79.36 / 19.86 | 125.47 / 125.73 / 31.46 | pfdcp bench, by hand |
| static phase offset (ps), PFD reset pulse (ps), pump node error in hold (mV) | 2432, 250, 1.48 | 2417, 345, 3.15 | 2450, 195, 0.47 | pfdcp bench, by hand |
| jitter by source (ps rms): VCO, MASH, pump, R1, R3, DCC, MMD, reference, ILFD | 0.943, 0.895, 0.502, 0.124, 0.096, 0.079, 0.048, 0.039, 0.019 | 0.790, 0.762, 0.597, 0.166, 0.133, 0.137, 0.077, 0.039, 0.023 | 0.995, 1.415, 0.467, 0.100, 0.076, 0.052, 0.034, 0.040, 0.019 | model bench, CI run above (estimate) |
| MMD period errors over ratios 12 to 20, jumps and the loop's words | 0 | 0 | 0 | mmd bench, by hand |
| MMD plus CML2CMOS delay (ps), highest input for ratio 12 (GHz) | 334.4, 2.50 | 418.8, 2.00 | 275.6, 3.20 | mmd bench, by hand |
| duty at the DCC input, after the DCC (%) | | 48.14 to 49.81, 50.18 to 50.92 | | duty bench, CI run above, 10 samples |

The mmd and pfdcp benches carry no row, so signoff leaves them out of CI; they ran by hand with
`make mmd CORNER=...` and `make pfdcp CORNER=...` (2026-12-21). The pfdcp figures hold for this
design, whose pump and detector did not change. The mmd bench drives its divider from the ILFD, and
its figures were read on the schematic ILFD before the layout; it has not been run on the drawn one.

## Layout

The ILFD and its DAC are the drawn blocks. Each is a short Magic script (layout/ilfd.tcl,
layout/ilfd_dac.tcl) that places the PDK's generated devices at fixed coordinates and draws their
wires; `make layout` writes the GDS under build/layout. The ILFD's differential halves mirror about
the cell's centre line, the injection device sits on that line between its varactors, and the tank
(ta, tb) and widening-coil (td, ts) ports are metal5 at the top edge, where the off-cell coils
attach. The coils stay pi models in spice/sarild.spice. The wires between blocks keep their
estimated loads until a floorplan is drawn.

`make extracted` runs Magic's extraction through `signoff extract` and writes the netlist that the
benches simulate. Magic writes one device a finger, 296 in the ILFD, which made a lock probe 3.7
times slower than the schematic; fingers that are exactly alike are written once with m, which is the
same circuit (sarild/extracted.py, design review D1). signoff/ilfd.toml judges both cells alone, and
signoff/sarild.toml simulates them in every bench.

| cell | size (um) | area (um2) | LVS | DRC | wiring capacitance (fF) |
|---|---|---|---|---|---|
| ilfd | 150.00 x 150.00 | 22500 | 38 devices and 11 ports match | no violation | 1037.5 |
| ilfd_dac | 31.70 x 64.43 | 2042.4 | 85 devices and 7 ports match | no violation | 306.3 |

DRC is the PDK's KLayout deck and Magic's full rules, antennas aside. `plots/ilfd_layout.png` and
`plots/ilfd_dac_layout.png` are drawn from the GDS by `make layout-plots` (layout/plot.py, KLayout's
Python module).

The extraction lowered the ILFD's free-running map by about 6 % (code 7 at tt from 1642 to 1544
MHz), so C1 and C2 were cut from 0.7 to 0.3 pF (doc/failures/ilfd-extracted-map-low.md). The lock
edges of the calibrated codes, schematic (CI run of commit 2068e59) against drawn (the CI run named
above), in GHz:

| corner | calibrated code, schematic / drawn | ilfd_lock_low, schematic / drawn | ilfd_lock_high, schematic / drawn | swept edges of the code calibrated at 3.192 GHz, schematic / drawn |
|---|---|---|---|---|
| tt | 5 / 5 | 3.075 / 3.075 | 3.325 / 3.325 | 3.0191 to 3.3986 (end) / 3.0452 to 3.3988 (end) |
| ss_hot | 6 / 5 | 3.075 / 3.0860 | 3.3123 / 3.3167 | 3.0265 to 3.3350 / 3.0564 to 3.3651 |
| ff_cold | 5 / 4 | 3.075 / 3.075 | 3.325 / 3.325 | 3.0042 (end) to 3.3986 (end) / 3.0042 (end) to 3.3986 (end) |

With the drawn ILFD the swept lower edges moved up by 26 MHz at tt and 30 MHz at ss_hot, and the
upper edge at ss_hot by 30 MHz; the row figures moved by 11 MHz (ss_hot, low) and 4 MHz (ss_hot,
high), and all stay met.

The ilfd bench stops its edge search 25 MHz past each row limit (3.075 and 3.325 GHz). The swept
edges are where a sweep at 1.5 MHz a nanosecond leaves lock, and "end" marks a sweep that held lock to
its end. The drawn divider alone (ilfd_alone, at the DAC code of the loop presets, driven through the
VCO buffer at the VCO's swing and loaded by CML2CMOS) holds lock over 354.1, 308.3 and 400.0 MHz at tt, ss_hot and
ff_cold (400 MHz is the reach of both sweeps), against the 200 MHz of the ilfd_drawn_lock_span row. That span is a hold range, read from two
sweeps out of 3.2 GHz (design review D8).

## The closed loop

The loop bench (`benches/loop.py`, `make loop`) runs the loop at N = 15.96 with sarild_ctrl in
SystemVerilog, co-simulated through ngspice's d_cosim with Icarus and driving the MMD's ratio pins
through kit buffers (sky130_fd_sc_hd__buf_2). It starts from the band and DAC codes of
`benches/loop_presets.toml`, which names the vco and ilfd bench runs that chose them, with the pump
node preset and the reference 0.5 ns ahead of its lock point. Nothing else comes from an earlier run.

A settling run of the whole loop on transistors costs about 3 CPU-seconds for each simulated
nanosecond, so the 3 to 4 us that the loop needs would take some 3 hours a corner, far over the 30
minutes after which the specification's two-run form takes its place. The bench therefore makes,
at its corner and in its own run:

1. **Fits.** The VCO with its buffer and the ILFD as load at the preset band over three vctrl
   points; the ILFD's lock at the preset DAC code; the CML2CMOS and MMD delay; the pump's up, down
   and offset currents and the loaded filter. The pump measurement predicts the lock point, the
   static phase offset that the offset current sets on purpose (about 2.4 ns, beyond the MASH's
   +-1.24 ns). Where the ILFD probe finds no lock, the bench fails.
2. **The settling run.** The transistor PFD, pump, filter and bias around a behavioural VCO, ILFD
   and MMD built from those fits. Lock is judged against the predicted lock point once the 0.5 ns
   step has been removed: the error per reference cycle, less the MASH's own quantisation phase,
   must stay within 20 ps of the lock point over the last 50 cycles with no drift. The behavioural
   VCO reaches the MMD in Icarus through a dac and adc bridge pair, because d_cosim can drop a
   digital input that shares an analog step with an input that changes its outputs
   (doc/failures/loop-cosim-lost-edge.md).
3. **The start.** Every whole-chip deck starts with the varactor taps and gates held at their
   settled averages for the first 5 ns, because the taps otherwise drift for about 400 ns after a
   cold start (doc/failures/vco-varactor-taps-at-start.md). A 14 ns run of the held deck at the
   fitted vctrl gives the VCO's frequency there, and the held and released runs start at the vctrl
   that puts it on 3.192 GHz with the fitted Kvco (third review, E12).
4. **A held run on transistors** (215 ns) from that vctrl, which places the reference, probes the
   ILFD (exact halving, drift, the CML2CMOS swing) and gives the held error slope, the divider delay
   and the held VCO frequency. Beside it, the VCO's response to a 50 mV vctrl step gives the slow
   part that the model and the behavioural VCO carry. The pump and the filter are measured after it,
   at the vctrl where the loop will settle. Release comes 90 to 97 ns into the run, after the setup
   writes and the logic's three-cycle word latency. The held divider must drift by at most 5 ps a
   cycle (1.6 MHz, 0.05 % of the VCO), or lock fails; benches/loop.py gives the reasons for the
   bound.
5. **Ten reference cycles on transistors** from the same vctrl, released with the 0.5 ns error.
   Each divider cycle must equal its word times the ILFD period measured in the same run (within
   0.1 %), the ILFD edges must be exactly two VCO cycles, the error slope must fall below the held
   slope by at least half of what the model predicts, and vctrl must step the way the error asks.
   The first released cycle must lie within 50 ps of the nominal step; a miss gets one repeat and
   then fails lock.

`locked` is 1 only when the settling run and the ten cycles hold. The same bench runs the phase-domain model from the same
start with its own fit and prints `step_error_pct`, the largest difference between the transistor
and model phase errors as a share of the 0.5 ns step, over the settling run and over the ten
transistor cycles (the model_agreement row). The model is released at the bench's own release
time, some 5 ns before the first compared reference edge, because the pump's offset sink drains
about 2.5 cycles' worth of correction over that time (doc/failures/loop-model-release.md). The
project's own row model_tracking (at most 20 %) takes the largest difference over the ten cycles
as a share of what the model moves over them for the nominal step, so that a loop correcting at
half the model's rate fails it (third review, E1); pytest reads 50, 1 and 30 % for loops at 0.5,
1.0 and 1.3 times the model's rate. tests/test_lock.py and tests/test_loop_bench.py hold
the cases where the judgement must fail: a dead pump (flat error), a steady drift with no
correction, a divider 1.4 % fast, a divider whose cycles fit no word sequence, a held divider
that drifts as the runs of ec77836 did (16 to 26 ps a cycle), and a truncated or garbled trace.

`make loop` runs the bench at tt (CORNER=ss_hot for another corner), prints its figures and copies
`plots/lock_tt.png` and `plots/settle_tt.png`. It ends with exit 0 whenever the bench printed its
verdict, locked or not.

## The model

`sarild/model.py` is the phase-domain model: the open-loop gain with the loaded filter and the
sampling delay, the closed-loop transfer of each noise source, and the MASH's quantisation through
the loop. The model bench (`benches/model.py`) measures every block at its corner in its own run
(Kvco over 0.6 to 1.2 V, pump currents, the filter's impedance, divider delay, VCO noise from
.noise at the cycle's bias points with the impulse sensitivity from 20 charge kicks, buffer
and divider jitter from .noise and slew), fits the model and prints the bandwidth, phase margin,
jitter by source, spread depth and unlocked cycles, calibration (the RTL calibration in Icarus
against the corner's fitted model) and cold start. The jitter is an estimate from that model and
is printed as one.

The bench works at the loop's operating point. It sweeps the preset band over 0.45 V to
vdd - 0.45 V and fails when 3.192 GHz lies outside, then takes Kvco, the pump currents and the
loaded filter at the vctrl that gives 3.192 GHz. The VCO's buffer drives the ILFD at the preset DAC
code, and the coils are read from spice/sarild.spice. The jitter by source includes the ILFD and the
DCC (doc/jitter.md). A calibration run that crashes or does not finish ends the bench with exit 1;
cal_locked = 0 means a finished run that ended in cal_fail or without lock. The bench prints the
CPU time of each part as cpu_PART_s.

## The logic

rtl/ holds sarild_ctrl and its parts: the MASH 1-1-1 (mash3), the divider count (div_count), the
joint band and DAC calibration with the +-1-count window rule and the 512-cycle time-out (cal), the
accumulated-count lock detector (lock_detect), the sequencer with recovery from a wrong band
(sequencer), the 31.5 kHz triangle at 0.5 % down (spread) and the registers (regs, described in
doc/registers.md). The ratio is registered on the falling edge of ref_clk. `make rtl` maps it to
sky130_fd_sc_hd with Yosys and prints the cell count.

The logic is pipelined for the slow corner of the flow. The MASH's accumulators each add the
registered sum of the stage before, the spread word ahead of it is registered, and the whole part
of the word follows through three registers beside the MASH, so that both parts of a word belong to
one spread word (design review E5). Every register write reaches the divider word three
reference cycles later as one delay of the whole word (CTRL_LATENCY in sarild/mash.py), and the
offsets are those of sarild/mash.py bit for bit. The calibration's target, its window flags, its
distances and its merged run bounds are registered, and one state (S_WEIGH) gives the final counts
their cycle. doc/flow.md lists each change with the path it split.

### Flow

flow/run.sh runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) on
sarild_ctrl at 100 MHz with flow/config.mk and flow/constraint.sdc: slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) corners, a 5 % derate, hold and setup margins, routed to the final step.
`make flow` writes it under build/flow, and `make build` includes it. The flow bench
(benches/flow.py, no corner) runs OpenSTA on the routed netlist and its SPEF once a corner, checks
the figures against the flow's own within 0.25 ns, and prints the worst slack of each kind and the
detailed router's violation count. CI starts the flow beside the tests and
the drawn blocks' sign-off; the flow holds build/flow.lock while it runs, and the flow and power
benches wait for it.

In the CI run named above the routed logic had 5282 cells (without fill and tap cells)
in 50439.63 um2 of cells on a core of 106903 um2, no detailed-route violation, and
worst slacks of:

| corner | setup (ns) | hold (ns) |
|---|---|---|
| slow (ss, 1.60 V, 100 C) | 0.3495 | 0.3849 |
| fast (ff, 1.95 V, -40 C) | 1.9937 | 0.2958 |

doc/flow.md gives the settings and the changes to the logic that the slow corner needed.

### Logic bench

The logic bench (`benches/logic.py`) is cocotb around the model, with its cases in tests/cases/:
calibration at each corner's fitted values (typed in with the runs that made them), a band at the
worst offset, a fractional count (256.5), a VCO with no window (cal_fail), a dead div_clk (cal_fail
with hold high and no lock), an ILFD slip, a new ratio outside the band's reach, a VCO frozen at the
spread's low end, spreading with lock held, calibration at -40 C with lock held at 125 C and the
reverse, and the MASH bit for bit against sarild/mash.py. The cases of the third review (E5 to E7)
add the divider words bit for bit against sarild/mash.py with the triangle, with spreading on from
reset and switched on and off; a ratio write during calibration that ends in lock at the new ratio;
both lock-wait branches (release without lock leading to the whole calibration, which ends in lock,
and the whole calibration without lock ending in cal_fail with hold high); a divider that stays
dead for three requests and then wakes, and one whose answer comes late inside the window, neither
of which may give a count; and a
full DAC pass with unlocked codes 0 to 2 below the locked window. It also runs the Icarus reset test of sarild_ctrl, which fails on any
unknown output after reset.

## Faults

Four planted faults, each a patch applied by signoff to a copy (tests/faults/), must make their row
or check fail:

| fault | what it changes | row that must fail |
|---|---|---|
| lpf_r1_tenth | the filter's R1 drawn at a tenth of its length, so its zero moves up tenfold | phase_margin (model bench, every corner) |
| spur_c2_tenth | the filter's C2 drawn at a tenth of its side (22 fF for 2.2 pF) | reference_spur (spur bench, every corner) |
| lock_total_cleared | the lock detector judges each 256-cycle window alone instead of accumulating the count | logic_failures (logic bench: the frozen VCO case) |
| ilfd_injection_gate_via | the ILFD layout script leaves out the via stack from the injection device's gate riser to the metal3 tab of XCI's bottom plate | lvs of signoff/ilfd.toml (the gate floats off ig) |

In the CI run named above all four were caught: lock_total_cleared gave logic_failures 1 (the
frozen VCO case), spur_c2_tenth gave -43.67 to -37.64 dBc with ff_cold over the limit, lpf_r1_tenth
gave a phase margin of 18.2 to 23.8 degrees, under 50 at every corner, and ilfd_injection_gate_via
failed LVS of the ILFD with the injection device's gate on a net of its own, apart from ig.

## Crossings

The signoff corners pair slow with hot and fast with cold. `make crossings` (outside CI) runs each
block's shortest bench once at ss, 1.71 V, -40 C; ff, 1.71 V, 125 C; and with the passives against
the transistors. doc/crossings.md records every result with its run, and the misses stand in
signoff/pending.

## CPU time

CPU seconds of each bench at each corner in the CI run named above (user plus system of its
ngspice and Icarus runs, as each bench prints it in cpu_s, or total_cpu_s for the loop bench; each
bench also prints its parts as cpu_PART_s). The whole of CI took 224.9 CPU-minutes (user plus
system of `bash .ci/run`, from /usr/bin/time) and 42 minutes 14 s of wall time on 8 cores, against
the 200 CPU-minutes that keep it inside 120 minutes on two cores. The figures depend on the machine
and its load as much as on the decks: CI on the machine of an earlier session read two to three
times as much for the same benches. doc/failures/ci-cpu-budget.md gives the split and the next
cuts, and signoff/pending lists the overrun (ci-cpu-budget).

| bench | tt | ss_hot | ff_cold | CPU-minutes |
|---|---|---|---|---|
| vco (band codes, sweep, drift, vctrl step) | 276 | 263 | 309 | 14.1 |
| ilfd | 767 | 1196 | 823 | 46.4 |
| spur | 66 | 60 | 76 | 3.4 |
| model | 436 | 426 | 445 | 21.8 |
| loop (total_cpu_s) | 730 | 976 | 959 | 44.4 |
| duty (ss_hot only, 10 mismatch samples) | | 99 to 116 a sample, 1082 in all | | 18.0 |
| power (tt only) | 776 |  |  | 12.9 |
| logic (no corner) | 48 |  |  | 0.8 |
| flow bench (no corner; reads the flow's reports and reruns OpenSTA) | 4 |  |  | 0.1 |
| ilfd_alone (signoff/ilfd.toml) | 128 | 123 | 130 | 6.4 |
| fault lpf_r1_tenth (model bench again) | 391 | 380 | 391 | 19.4 |
| fault spur_c2_tenth (spur bench again) | 61 | 63 | 70 | 3.2 |
| fault lock_total_cleared (logic bench again) | 35 |  |  | 0.6 |
| the logic's OpenROAD flow (make flow, flow_cpu_s of the flow bench, from the step logs) | | | | 30.2 |
| sum of the rows above | | | | 221.7 |

The mmd, pfdcp and dcc_range benches are not part of CI. By hand on 2026-12-21 the mmd bench took
538, 382 and 533 CPU-seconds at tt, ss_hot and ff_cold on the schematic ILFD, the pfdcp bench 126,
138 and 136, and the dcc_range bench 1950, 1942 and 2073.

## Tools

The project needs `signoff`, the sign-off tool of these machines, together with ngspice 45 (with
d_cosim and Icarus), Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD with
OpenSTA, OpenROAD-flow-scripts under `$FLOW_HOME` and the sky130A PDK under `$PDK_ROOT`.
signoff judges every figure against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints.

Each of these commands does the whole set-up on a fresh machine (a Python environment in
build/venv with the packages of requirements.txt) and then its work:

```
make loop      # the main job: the loop bench at tt, its figures and plots/lock_tt.png
make test      # builds the RTL and passes the tests
```

`bash .ci/run` is what CI runs: the set-up, the build (RTL, layouts and their extraction), the
logic's flow in the background, the tests, then `signoff run` on every configuration in signoff/
(ilfd.toml for the drawn blocks alone, sarild.toml for the whole IP, whose flow and power benches
wait for the flow), then the pending list. `make flow` runs the
logic's flow, `make layout` and `make extracted` build the drawn blocks, and `make layout-plots`
draws their plots. `make vco`, `make ilfd`, `make pfdcp`, `make mmd`, `make spur` and `make model`
run one bench at one corner (`CORNER=ss_hot`), and `make duty` runs the duty bench's ten mismatch
samples at that corner. `make power` runs the power bench at tt and `make dcc-range` the DCC's
correction range (outside CI, doc/dcc.md). `make logic` runs the logic bench and `make
loop-behavioural` the fast loop with behavioural VCO, ILFD and MMD. `make plots` draws the
datasheet's plots from the benches' logs of the last CI run (plots/draw.py).

## Documents

| file | contents |
|---|---|
| doc/datasheet.md | the datasheet: pins, registers, operating conditions and results at every corner |
| doc/flow.md | the logic's OpenROAD flow, its constraints and results |
| doc/power.md | the power bench and the power of each block |
| doc/dcc.md | the duty-cycle corrector's range, settling and duty |
| doc/design_review.rst | every finding of the design review (O, L, B, R, T1 to T11 and D1 to D8) with its fix and its test or run |
| doc/failures/ | a short note for each design failure met, with its cause and fix |
| doc/crossings.md | the blocks at the crossings of the specification's ranges |
| doc/registers.md | the control registers |
| doc/vco.md | the VCO's design notes |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits on the kit's devices, and sarild.spice, the level above |
| layout/ | the Magic scripts of the drawn blocks and the script that plots them |
| models/ | the coil pi model and the behavioural blocks of the settling run |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the script, configuration and constraints of the logic's OpenROAD flow |
| benches/ | the command benches that signoff runs, and the loop presets |
| sarild/ | the deck runner, the measurements, the extracted netlists' finger merge, the MASH reference model, the plants, the phase-domain model, and the routed netlist's conversion to kit cells for the power bench |
| signoff/ | the configurations (the whole IP, the drawn blocks), the locked limits and the pending list |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | the tests, their cases and the planted faults |
| doc/ | the datasheet, the design review table, the registers, the flow, power, DCC and crossings notes, and the failure notes |
| plots/ | plots from the benches, each named in the text with its run, and plots/draw.py, which draws the datasheet's plots |
