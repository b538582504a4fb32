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

Issue 6 brought every block to tt, ss_hot and ff_cold and closed the loop on transistors at all
three. The last CI run (`bash .ci/run` on a clean clone of commit 2068e59, empty HOME, 8 cores,
2026-12-21) ended with `SIGNOFF OPEN sarild (not signed off)`: 19 of its 23 spec items passed and
the three planted faults were caught. The four open items are power and the three rows of the
logic's flow, which a later issue builds. The two stretch rows count as passed items although
cold_start misses at every corner and jitter_stretch at ff_cold. signoff/pending lists them with everything else not built or not met:
the power bench, the logic's flow, the ILFD layout and its fault, the datasheet, three block
figures that stand after three or more recorded attempts (ILFD DAC steps, ILFD start-up gain,
Kvco flatness), and the misses at the crossings.

Only a run of `signoff` whose last line reads SIGNOFF PASS is signed off; this design is not.

## Results

Every figure below comes from the CI run named above, at the corner of its column, from the
schematic (junction areas and estimated wire loads, no layout yet). "model" marks a row that the
phase-domain model gives from block measurements made on the schematic in the same run; the others
are read from transistor simulations. Each bench's log is build/signoff/sarild/spec/BENCH/CORNER/command.log
(duty: ss_hot_sample_N).

| row (limit) | tt | ss_hot | ff_cold | bench, kind |
|---|---|---|---|---|
| vco_range_low (at most 3.15 GHz) | 2.8536 | 2.7194 | 2.9385 | vco, transistors |
| vco_range_high (at least 3.25 GHz) | 3.5273 | 3.4455 | 3.5706 | vco, transistors |
| vco_code_overlap (at least 0.25 %) | 1.273 | 0.933 | 1.529 | vco, transistors |
| ilfd_lock_low (at most 3.10 GHz) | 3.075 (search floor) | 3.075 (search floor) | 3.075 (search floor) | ilfd, transistors |
| ilfd_lock_high (at least 3.30 GHz) | 3.325 (search ceiling) | 3.3123 | 3.325 (search ceiling) | ilfd, transistors |
| bandwidth (0.7 to 1.4 MHz) | 0.951 | 0.934 | 1.081 | model |
| phase_margin (at least 50 deg) | 57.3 | 54.3 | 59.5 | model |
| jitter (at most 2.5 ps rms, estimate) | 1.420 | 1.285 | 1.815 | model |
| jitter_stretch (at most 1.8 ps rms, stretch) | 1.420 | 1.285 | 1.815, missed | model |
| reference_spur (at most -40 dBc) | -59.84 | -63.59 | -53.79 | spur, transistors |
| spread_depth (0.45 to 0.55 %) | 0.5041 | 0.5043 | 0.5036 | model |
| spread_lock (at most 0 cycles) | 0 | 0 | 0 | model |
| calibration (at least 1) | 1 (band 7, DAC 4) | 1 (band 4, DAC 5) | 1 (band 8, DAC 4) | model, RTL in Icarus |
| cold_start (at most 100 us, stretch) | 151.37, missed | 168.38, missed | 125.93, missed | model, RTL in Icarus |
| duty_cycle (48 to 52 %, ss_hot, 10 mismatch samples) | | 50.30 to 51.06 | | duty, transistors |
| lock_typical (at least 1, tt) | 1 | | | loop, transistors |
| lock_corners (at least 1) | 1 | 1 | 1 | loop, transistors |
| model_agreement (at most 20 %) | 10.83 | 13.06 | 8.69 | loop, transistors against model |
| logic_failures (at most 0) | 0 | | | logic, RTL |
| logic_cases (at least 8) | 16 | | | logic, RTL |
| logic_reset_unknowns (at most 0) | 0 | | | logic, RTL |
| power (at most 32 mW, tt) | not built | | | pending |
| flow_setup_slack, flow_hold_slack, flow_route_violations | not built | | | pending |

The ilfd bench stops its edge search 25 MHz past each row limit, so 3.075 and 3.325 GHz mean that
the calibrated codes still locked there; only ss_hot's upper edge was found inside the search.
The stretch rows (jitter_stretch, cold_start) are printed by signoff as missed and do not fail it.
Most of the cold start is the calibration: in the logic bench's calibrating cases it ends 138 to
164 us after reset and lock follows about 13 us later. The joint search reads every code of a window,
and the windows are 11 to 13 codes wide at 3.192 GHz (ilfd bench).

### The loop bench at each corner

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| preset band, DAC code | 6, 5 | 4, 6 | 8, 5 |
| fitted VCO at mid-rail (GHz), Kvco (MHz/V) | 3.1838, 111.2 | 3.1865, 112.8 | 3.1832, 106.4 |
| fitted pump up / down / offset (uA) | 99.75 / 100.03 / 25.03 | 79.10 / 79.39 / 19.89 | 125.47 / 125.71 / 31.45 |
| fitted CML2CMOS and MMD delay (ps) | 335.0 | 420.6 | 277.3 |
| lock point, predicted / measured (ps) | 2419.8 / 2425.2 | 2444.8 / 2455.3 | 2442.0 / 2447.3 |
| settling run: locked, settle time (us) | 1, 0.722 | 1, 0.721 | 1, 0.832 |
| settling run: error from lock point, drift over the last 50 cycles (ps) | 8.73, 5.21 | 13.66, 4.28 | 9.64, 5.73 |
| ten cycles: largest deviation from word times ILFD period (%) | 0.0027 | 0.0035 | 0.0042 |
| ten cycles: ILFD wander (VCO cycles, at most 0.05) | 0.0077 | 0.0191 | 0.0041 |
| ten cycles: held / released / model slope (ps a cycle) | 19.8 / 7.6 / -18.5 | 13.8 / 1.9 / -14.8 | 24.5 / 6.6 / -21.5 |
| ten cycles: vctrl step (mV) | +69.0 | +71.9 | +88.0 |
| step_error_pct, settling run / ten cycles | 8.91 / 10.83 | 13.06 / 5.46 | 8.69 / 8.50 |
| locked | 1 | 1 | 1 |

`plots/lock_tt.png` (the ten cycles on transistors) and `plots/settle_tt.png` (the settling run
against the model) were written by the loop bench at tt in the CI run named above; `make loop`
writes them again and copies them to plots/.

### Block figures without a row

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| VCO calibrated code, Kvco (MHz/V), flatness 0.6 to 1.2 V (%) | 6, 105.9, 8.47 | 4, 106.1, 10.50 | 8, 103.0, 16.96 | vco bench, CI run |
| VCO drift at a fixed code, -40 to 125 C (MHz), budget | +6.96, 23.72 | -17.34, 32.88 | +25.58, 30.77 | vco bench, CI run |
| VCO differential peak swing (V), core current (mA) | 1.009, 3.74 | 0.749, 2.69 | 1.190, 4.83 | vco bench, CI run |
| ILFD calibrated code, smallest DAC step (MHz), lowest start-up gain | 5, 6.35, 0.95 | 6, 5.44, 0.85 | 5, 3.79, 0.98 | ilfd bench, CI run |
| ILFD and VCO buffer current (mA) | 2.13, 1.97 | 2.60, 1.60 | 1.70, 2.05 | ilfd bench, CI run |
| pump static phase offset (ps), spur bench | 2410 | 2423 | 2444 | spur bench, CI run |
| pump up / down / offset current (uA) | 99.74 / 100.06 / 25.04 | 79.11 / 79.36 / 19.86 | 125.47 / 125.73 / 31.46 | pfdcp bench, by hand |
| static phase offset (ps), PFD reset pulse (ps), pump node error in hold (mV) | 2432, 250, 1.48 | 2417, 345, 3.15 | 2450, 195, 0.47 | pfdcp bench, by hand |
| jitter by source (ps rms): VCO, MASH, pump, R1, R3, MMD, reference | 0.93, 0.93, 0.50, 0.12, 0.10, 0.05, 0.04 | 0.81, 0.76, 0.60, 0.17, 0.13, 0.08, 0.04 | 1.00, 1.44, 0.47, 0.10, 0.08, 0.03, 0.04 | model bench, CI run (estimate) |
| MMD period errors over ratios 12 to 20, jumps and the loop's words | 0 | 0 | 0 | mmd bench, by hand |
| MMD plus CML2CMOS delay (ps), highest input for ratio 12 (GHz) | 334.4, 2.50 | 418.8, 2.00 | 275.6, 3.20 | mmd bench, by hand |
| duty at the DCC input, after the DCC (%) | | 47.91 to 50.20, 50.30 to 51.06 | | duty bench, CI run, 10 samples |

The mmd and pfdcp benches carry no row, so signoff leaves them out of CI; they ran by hand with
`make mmd CORNER=...` and `make pfdcp CORNER=...` on this design (2026-12-21).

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
   must stay within 20 ps of the lock point over the last 50 cycles with no drift.
3. **A held run on transistors** that places the reference, probes the ILFD (exact halving, drift,
   the CML2CMOS swing) and records the held error slope.
4. **Ten reference cycles on transistors**, released with the 0.5 ns error. Each divider cycle must
   equal its word times the ILFD period measured in the same run (within 0.1 %), the ILFD edges must
   be exactly two VCO cycles, the error slope must fall below the held slope by at least half of what
   the model predicts, and vctrl must step the way the error asks.

`locked` is 1 only when both runs hold. The same bench runs the phase-domain model from the same
start with its own fit and prints `step_error_pct`, the largest difference between the transistor
and model phase errors as a share of the 0.5 ns step, over the settling run and over the ten
transistor cycles (the model_agreement row). tests/test_lock.py and tests/test_loop_bench.py hold
the cases where the judgement must fail: a dead pump (flat error), a steady drift with no
correction, a divider 1.4 % fast, a divider whose cycles fit no word sequence, and a truncated or
garbled trace.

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

## The logic

rtl/ holds sarild_ctrl and its parts: the MASH 1-1-1 (mash3), the divider count (div_count), the
joint band and DAC calibration with the +-1-count window rule and the 512-cycle time-out (cal), the
accumulated-count lock detector (lock_detect), the sequencer with recovery from a wrong band
(sequencer), the 31.5 kHz triangle at 0.5 % down (spread) and the registers (regs, described in
doc/registers.md). The ratio is registered on the falling edge of ref_clk. `make rtl` maps it to
sky130_fd_sc_hd with Yosys and prints the cell count (3043 cells).

The logic bench (`benches/logic.py`) is cocotb around the model, with its cases in tests/cases/:
calibration at each corner's fitted values (typed in with the runs that made them), a band at the
worst offset, a fractional count (256.5), a VCO with no window (cal_fail), a dead div_clk (time-out),
an ILFD slip, a new ratio outside the band's reach, a VCO frozen at the spread's low end, spreading
with lock held, calibration at -40 C with lock held at 125 C and the reverse, and the MASH bit for
bit against sarild/mash.py. It also runs the Icarus reset test of sarild_ctrl, which fails on any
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

In the CI run named above all three were caught: lock_total_cleared gave logic_failures 1 (the
frozen VCO case), spur_c2_tenth gave -43.66 to -37.64 dBc with ff_cold over the limit, and
lpf_r1_tenth gave a phase margin of 18.2 to 23.8 degrees, under 50 at every corner. The fourth fault
of the plan, a slip in the ILFD layout, comes with the layout.

## Crossings

The signoff corners pair slow with hot and fast with cold. `make crossings` (outside CI) runs each
block's shortest bench once at ss, 1.71 V, -40 C; ff, 1.71 V, 125 C; and with the passives against
the transistors. doc/crossings.md records every result with its run, and the misses stand in
signoff/pending.

## CPU time

CPU seconds of each bench at each corner in the CI run named above (user plus system of its
ngspice and Icarus runs, as each bench prints it; the loop bench's figure is its total_cpu_s). The
whole of CI took 194.7 CPU-minutes (user plus system of `bash .ci/run`, from /usr/bin/time) and 45
minutes of wall time on 8 cores, against the 200 CPU-minutes that keep it inside 120 minutes on two
cores. The margin is 5.3 CPU-minutes, and the same benches have read 5 to 15 % slower or faster from
one run to the next on this machine (doc/failures/ci-cpu-budget.md).

| bench | tt | ss_hot | ff_cold | CPU-minutes |
|---|---|---|---|---|
| vco | 228 | 219 | 251 | 11.6 |
| ilfd | 865 | 1140 | 866 | 47.9 |
| spur | 78 | 71 | 94 | 4.0 |
| model | 343 | 337 | 365 | 17.4 |
| loop | 948 | 1489 | 1186 | 60.4 |
| duty (ss_hot only, 10 mismatch samples) | | 152 to 175 a sample, 1654 in all | | 27.6 |
| logic (no corner) | 31 | | | 0.5 |
| fault lpf_r1_tenth (model bench again) | 377 | 362 | 336 | 17.9 |
| fault spur_c2_tenth (spur bench again) | 75 | 63 | 97 | 3.9 |
| fault lock_total_cleared (logic bench again) | 27 | | | 0.5 |
| tests (pytest, 405 cases) | 92 s of wall time | | | not read apart |

The mmd and pfdcp benches are not part of CI. By hand on 2026-12-21 the mmd bench took 538, 382 and
533 CPU-seconds at tt, ss_hot and ff_cold, and the pfdcp bench 126, 138 and 136.

## Tools

The project needs `signoff`, the sign-off tool of these machines, together with ngspice 45 (with
d_cosim and Icarus), Icarus Verilog, Yosys with read_slang, and the sky130A PDK under `$PDK_ROOT`.
signoff judges every figure against the specification's limits. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which CI prints.

Each of these commands does the whole set-up on a fresh machine (a Python environment in
build/venv with the packages of requirements.txt) and then its work:

```
make loop      # the main job: the loop bench at tt, its figures and plots/lock_tt.png
make test      # builds the RTL and passes the tests
```

`bash .ci/run` is what CI runs: the set-up, the tests, then `signoff run` on every configuration in
signoff/, then the pending list. `make vco`, `make ilfd`, `make pfdcp`, `make mmd`, `make duty`,
`make spur` and `make model` run one bench at one corner (`CORNER=ss_hot`); `make logic` runs the
logic bench; `make loop-behavioural` runs the fast loop with behavioural VCO, ILFD and MMD.

## Documents

| file | contents |
|---|---|
| doc/design_review.rst | every finding of the design review (O, L, B, R and T1 to T11) with its fix and its test or run |
| doc/failures/ | a short note for each design failure met, with its cause and fix |
| doc/crossings.md | the blocks at the crossings of the specification's ranges |
| doc/registers.md | the control registers |
| doc/vco.md | the VCO's design notes |

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits on the kit's devices, and sarild.spice, the level above |
| models/ | the coil pi model and the behavioural blocks of the settling run |
| rtl/ | the control logic in SystemVerilog |
| benches/ | the command benches that signoff runs, and the loop presets |
| sarild/ | the deck runner, the measurements, the MASH reference model, the plants and the phase-domain model |
| signoff/ | the configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossings, outside CI |
| tests/ | the tests, their cases and the planted faults |
| doc/ | the design review table, the registers, the crossings and the failure notes |
| plots/ | plots from the benches, each named in the text with its run |
