# Loop: the model started at the first reference edge, the bench five nanoseconds earlier

## What failed

The third review (E1) asked for a comparison of the ten transistor cycles with the model that a
loop correcting at another rate than the model cannot pass: the largest difference over the ten
cycles as a share of what the model moves for the nominal 0.5 ns step, at most 20 %. On the loop
bench's run at tt (`signoff sim signoff/sarild.toml loop --corner tt`, 2026-12-22, the bench of
6148647) the figure read 39.6 %. The loop moved the divider by 100 ps over the ten cycles where the
model moved it by 162 ps, and its released slope was 63 % of the model's (-11.6 against -18.5 ps a
cycle, held -0.12). Over the first two cycles the transistor loop hardly moved at all:

| Cycle after release | 0 | 1 | 2 | 3 | 4 | 9 |
|---|---|---|---|---|---|---|
| loop's own movement (ps) | 0 | -0.7 | -2.8 | -8.1 | -18.5 | -100.1 |
| model from the first reference edge (ps) | 0 | -7.0 | -18.8 | -33.9 | -51.4 | -161.9 |
| vctrl, released less held (mV) | -3.0 | 3.5 | 5.8 | 19.3 | 32.2 | 59.5 |
| model's vctrl (mV) | 0 | 21.4 | 33.5 | 42.1 | 48.9 | 66.3 |

The vctrl rows are read from the same run's raw files, 2 ns before each reference edge. vctrl
trails the model from the start, so the shortfall lies ahead of the VCO.

## Cause

The bench releases the loop 2 ns after a divider edge, so that the reference edge comes first, and
that is 5.08 ns before the first compared reference edge at tt. Over that time the pump's 25 uA
offset sink alone drains the pump node, about 125 fC, while each cycle of the step adds only about
50 fC (0.5 ns at the pump's 100 uA). The model started at the first reference edge with the filter
at rest, so it was some 2.5 cycles of correction ahead of the loop from the outset. The settling
run has the same gap, since the logic drops hold on the reference's falling edge, half a period
before the first compared rise.

The VCO's own step response adds a little. With its varactor gates fed through 20 kOhm, the vco
bench's step of vctrl gives 92 to 93 % of the static gain in the first reference cycle and 98 % in
the third, which the model now carries as a slow part of the VCO (share and time constant from the
loop bench's own step run).

## Fix

The model takes an optional release time (model.simulate and model.step_response), before which
the filter runs from rest with the offset sink alone. The loop bench passes its release less the
first compared reference edge, and the settling run passes the time at which hold falls. Run on
the same raw files, the own comparison reads 9.8 % with the release in the model and 7.3 % with the
VCO's slow part (5 % with a time constant of 40 ns) as well, and the locked model_agreement figure
falls from 12.4 to 2.0 % of the step.

The nominal movement is the model's for the nominal step with the same release, 81 to 120 ps over
the three corners. In the bench's tests a loop that corrects at half or 1.3 times the model's rate
reads 50 and 30 % against it, and a loop that matches the released model reads 33 % against a
model released at the first reference edge.

## Runs after the fix

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| start vctrl (V) | 0.8697 | 0.9656 | 0.9141 |
| held slope (ps a cycle) | -0.38 | 3.18 | -1.76 |
| released slope (ps a cycle) | -11.61 | -6.76 | -17.02 |
| model slope, released with the loop (ps a cycle) | -11.11 | -9.13 | -13.80 |
| model's movement for the nominal step (ps) | -97.4 | -80.8 | -119.7 |
| model_tracking_pct | 1.75 | 7.56 | 9.11 |
| step_error_pct (ten cycles, settling run) | 0.34, 5.82 | 1.22, 12.70 | 2.18, 6.03 |
| VCO slow part (share, time constant) | 6.1 %, 18.1 ns | 5.2 %, 21.9 ns | 7.1 %, 19.6 ns |
| locked | 1 | 1 | 1 |

Each column is one `signoff sim signoff/sarild.toml loop --corner <corner>` run of 2026-12-22, of
the bench as it stands. The loop's own correction (released less held slope) is 101 %, 109 % and
111 % of the model's slope at tt, ss_hot and ff_cold.
