# ILFD does not hold 3.10 to 3.30 GHz at ss_hot

With a flat 1.8 mA tail the ILFD did not lock over 3.10 to 3.30 GHz at ss_hot, and the calibration there ended on a false window. Codes 0 to 4 did not oscillate, the loop gain was 0.78 to 1.26, and the counts at 3.162 GHz were 252 or 253 for codes 0 to 8 although the middle code (4) did not lock (ilfd bench, schematic, 25 ns of settling).

## Cause

There were two separate faults.

- The probes were too short for ss_hot. A code near a loop gain of 1 pulls in slowly. Code 10 at 3.20 and 3.30 GHz drifted 1.4 and 3.1 degrees over the judged cycles after 25 ns of settling, and locked with 0.01 and 0.02 degrees after 100 ns. The calibration in the chip settles for 160 ns after each DAC step.
- Below the free-running frequency the injection quenches a core with little gain. With the flat tail, codes 10 to 12 (loop gain 1.03 to 1.11) stopped altogether at 3.10 GHz (tank under 1 mV) even after 100 ns. A core with more gm at ss_hot keeps running there. The hot, slow devices leave less gm for the same current, and the varactors invert at a lower vtune, so the codes near the target sit where the branch loss is highest.

## Fix

The tail now tracks the corner. A resistor across a low-density PMOS diode takes Vsg/R out of a flat 50 uA, and the remainder sets the tail. Vsg falls and res_high_po rises at ss_hot, so the tail is about 1.25 times its typical value there, and 0.77 times at ff_cold. The replica of the injection gate keeps a flat 20 uA from a diode of its own. The extra current also moves the ss_hot map up and the ff_cold map down, so the target falls mid-DAC at every corner (codes 5 to 6). The bench's lock probes settle for 60 ns instead of 25 ns.

ilfd bench, schematic, after the fix:

| corner | calibrated code | lock edges | ILFD current | CPU |
|---|---|---|---|---|
| tt | 5 | 3.075 to 3.325 GHz | 2.131 mA | 633 s |
| ss_hot | 6 | 3.075 to 3.312 GHz | 2.599 mA | 992 s |
| ff_cold | 5 | 3.075 to 3.325 GHz | 1.696 mA | 765 s |

The lower edges stop at 3.075 GHz because the bench does not look further than 25 MHz past a row limit. The bench costs more than its 8 minutes at ss_hot, because of the longer settling.

## Attempts

Scratch runs at ss_hot use the bench's own probes (60 or 100 ns of settling) with the tail scaled by hand.

1. Colpitts devices at 400 um and C2 at 0.4 pF (first pass, 25 ns). Code 8 locked at 3.10 GHz and slipped 1.1 degrees at 3.30 GHz, code 9 the reverse.
2. Flat tail, 100 ns. Code 10 locked at 3.20 and 3.30 GHz but was quenched at 3.10 GHz, as were codes 11 and 12.
3. Injection device at 160 um with a 1 pF coupling capacitor. The loop gain rose to 0.98 to 1.40, but the buffer drove only 0.29 V into the larger gate and codes 6 to 8 were quenched at 3.30 GHz as well. A wider replica (4 um) for a lower overdrive cut the gain to 0.59 to 1.07.
4. Buffer loads lengthened from 3.5 to 4.5 um. The injection swing rose only from 0.40 to 0.43 V and no code changed state.
5. Tail 1.3 times, 25 ns. Code 8 locked at 3.10 GHz and slipped 4 degrees at 3.30 GHz. With 50 ns it locked at both (0.74 degrees at 3.30 GHz), with 100 ns at both with 0.04 degrees.
6. Tail 1.2 times, 60 ns. Codes 7 and 8 locked at both limits. The same check at ff_cold with the tail at 0.6 and 0.75 times locked codes 5 to 7 at both limits, while a flat tail of 1.3 times at tt moved the whole map above 1.596 GHz. This set the tracking of the reference.
