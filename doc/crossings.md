# Crossings

The signoff corners pair the slow process with heat and the fast process with cold. The specification's ranges (1.71 to 1.89 V, -40 to 125 C, and the PDK's resistor and capacitor corners) also allow the opposite pairings, and the passives can move against the transistors. Before the corners count as closed, each block's shortest bench is run once at four such crossings, which are defined in crossings/crossings.toml:

| corner | process | vdd (V) | temp (C) | res and cap |
|---|---|---|---|---|
| ss_cold_low | ss | 1.71 | -40 | nominal |
| ff_hot_low | ff | 1.71 | 125 | nominal |
| ss_passives_low | ss | 1.80 | 27 | low |
| ff_passives_high | ff | 1.80 | 27 | high |

The configuration is kept out of signoff/, so CI does not run it.

## Running

`make crossings` runs every bench of crossings/crossings.toml at every corner, one run after another, with `signoff sim crossings/crossings.toml BENCH --corner CORNER`. BENCHES and CORNERS narrow the set (`make crossings BENCHES=ilfd`). Each signoff sim empties its bench's run folder, so the target copies every command.log to build/crossings/BENCH/CORNER/, next to signoff's own output and the run's CPU time, and prints a summary at the end.

A run that prints figures and then fails is a result. It is recorded and the sweep goes on. The target fails only when a run stops before printing any figure. The ilfd bench starts three ngspice workers and the vco and model benches two, so we ran those with no other bench beside them. The vco runs were started after spice/vco.spice had been unchanged for 20 minutes, and the file did not change during them.

Every figure up to the section on the drawn ILFD is from the schematic. The duty bench was run at one sample, without mismatch.

## Limits

The vco, ilfd, duty and model benches are read against the specification's rows:

- vco: f_low_ghz at most 3.15, f_high_ghz at least 3.25, overlap_min_pct at least 0.25.
- ilfd: lock_low_ghz at most 3.10, lock_high_ghz at least 3.30.
- duty: duty_pct from 48 to 52.
- model: bandwidth_mhz from 0.7 to 1.4, phase_margin_deg at least 50, cal_locked equal to 1.

pfdcp and mmd have no row, so we read them against what the blocks are for:

- pfdcp: static phase offset of 1.5 ns or more, beyond the MASH's largest excursion. No detector pulse in hold. The pump node in hold near vdd/2, which we read against the few millivolts of the signoff corners and the 39 mV that the failure note "Loop filter: pump node 39 mV low in hold" counted as a fault.
- mmd: no period error over ratios 12 to 20 and a changing word.

## Results

lock_high_ghz = 3.325 is the end of the ilfd bench's search (25 MHz past the row), not an edge.

| bench | crossing | key figures | verdict | run |
|---|---|---|---|---|
| vco | ss_cold_low | f_low 2.8542 GHz, f_high 3.5133 GHz, overlap 1.446 %, Kvco 120.8 MHz/V (flatness 28.5 %), cal_code 6 | pass | build/crossings/vco/ss_cold_low/command.log, 2026-12-21 |
| vco | ff_hot_low | f_low 2.8402 GHz, f_high 3.5395 GHz, overlap 1.004 %, Kvco 100.5 MHz/V, cal_code 6 | pass | build/crossings/vco/ff_hot_low/command.log, 2026-12-21 |
| vco | ss_passives_low | f_low 2.9559 GHz, f_high 3.5793 GHz, overlap 1.437 %, Kvco 102.6 MHz/V, drift 20.49 MHz against a budget of 20.76 | pass | build/crossings/vco/ss_passives_low/command.log, 2026-12-21 |
| vco | ff_passives_high | f_low 2.7374 GHz, f_high 3.4625 GHz, overlap 1.168 %, Kvco 109.0 MHz/V, cal_code 4 | pass | build/crossings/vco/ff_passives_high/command.log, 2026-12-21 |
| ilfd | ss_cold_low | no lock edges printed. 3 dead codes (0 to 2), loop gain 0.863 to 1.920, calibrated code 3. Code 2 locks at 3.1069 GHz and not at 3.1028 GHz | miss | build/crossings/ilfd/ss_cold_low/command.log, 2026-12-20 |
| ilfd | ff_hot_low | lock_low 3.1524 GHz, lock_high 3.325 GHz, 6 dead codes (0 to 5), loop gain from 0.751, calibrated code 5, smallest DAC step 8.6 MHz (1.38 counts) | miss | build/crossings/ilfd/ff_hot_low/command.log, 2026-12-20 |
| ilfd | ss_passives_low | no window at 3.162 GHz. Free-running 1655 to 1749 MHz over the DAC, smallest step 4.42 MHz (0.71 counts) | miss | build/crossings/ilfd/ss_passives_low/command.log, 2026-12-20 |
| ilfd | ff_passives_high | lock_low 3.1117 GHz, lock_high 3.325 GHz, 10 dead codes (0 to 9), loop gain from 0.677, calibrated code 5 | miss | build/crossings/ilfd/ff_passives_high/command.log, 2026-12-20 |
| pfdcp | ss_cold_low | up 90.49 uA, dn 97.92 uA (mismatch 8.29 %), offset 2622.5 ps, hold error 49.38 mV, 0 pulses in hold | miss | build/crossings/pfdcp/ss_cold_low/command.log, 2026-12-20 |
| pfdcp | ff_hot_low | up 88.65 uA, dn 89.05 uA, offset 2483.1 ps, hold error 11.64 mV, 0 pulses in hold | pass | build/crossings/pfdcp/ff_hot_low/command.log, 2026-12-20 |
| pfdcp | ss_passives_low | up 116.11 uA, dn 117.69 uA, offset 2441.1 ps, hold error 14.74 mV, 0 pulses in hold | pass | build/crossings/pfdcp/ss_passives_low/command.log, 2026-12-20 |
| pfdcp | ff_passives_high | up 87.50 uA, dn 87.48 uA, offset 2446.2 ps, hold error 6.75 mV, 0 pulses in hold | pass | build/crossings/pfdcp/ff_passives_high/command.log, 2026-12-20 |
| mmd | all four | no figure. The bench stops on a missing preset DAC code | bench stopped | build/crossings/mmd/CORNER/command.log, 2026-12-21 |
| duty | all four | no figure. The bench stops on a missing preset DAC code | bench stopped | build/crossings/duty/CORNER/command.log, 2026-12-21 |

The pump currents follow the resistor corner on purpose (ib_cp is set by a res_high_po branch), so 116 uA at low resistance and 87.5 uA at high resistance are expected.

## Misses

- ILFD at ss_cold_low. Codes 0 to 2 do not oscillate without injection (loop gain under 1). The calibration at 3.162 GHz picked code 1, one of them. It locked in the 60 ns probe, but not within the 25 ns hold at the start of its frequency sweep, and the bench stopped there ("the output is not locked at 3.1620 GHz, where the sweep starts"). The one edge it measured is also above the row, since code 2 locks at 3.1069 GHz and not at 3.1028 GHz.
- ILFD at ff_hot_low. The lower edge is 3.1524 GHz against 3.10 GHz. Codes 0 to 5 are dead without injection, and the DAC steps fall to 8.6 MHz, under the 3 counts that the calibration needs.
- ILFD at ss_passives_low. With the capacitors low, the free-running map (1655 to 1749 MHz) sits above the 1581 MHz that 3.162 GHz needs. Only codes 0 and 1 read near 252 counts there, so the calibration finds no run of three codes. Windows still form at 3.192 GHz (codes 0 to 3) and 3.222 GHz (codes 0 to 4).
- ILFD at ff_passives_high. The lower edge is 3.1117 GHz against 3.10 GHz. Ten codes are dead without injection, and the lowest loop gain is 0.677.
- Pump and filter at ss_cold_low. In hold the pump node sits 49.38 mV from vdd/2, beyond the 39 mV that was treated as a fault, and up and dn differ by 8.29 %. The static offset (2.62 ns) and the absence of pulses in hold still meet their rules. The hold switch's drop causes it, and it does not endanger lock (see the pump's hold node below).

Note that three of the four ILFD misses share one pattern. Where the core is weak (ss_cold_low, ff_hot_low and ff_passives_high), the lower codes stop oscillating on their own and the lower lock edge moves up. At ss_passives_low the core is strong (loop gain from 1.218) and the map is too high instead.

## Benches that stopped

The mmd and duty benches take the ILFD's DAC code from benches/loop_presets.toml, which holds codes for tt, ss_hot and ff_cold only. At every crossing both stop before any figure (mmd with a traceback ending in `MeasureError: benches/loop_presets.toml has no 4-bit DAC code for corner ss_cold_low`). They need a code for each crossing, named after the ilfd run that chose it.

To see what the blocks would do, we ran both benches once more in a copy of the tree, with the calibrated codes of the ilfd runs above added to the copy's preset table (3, 5, 1 and 5, the last at ss_passives_low taken from the window at 3.192 GHz). The logs are in build/crossings/preset_copy/.

- duty at ss_passives_low, code 1: duty_pct 50.84 (48.0 at the input), which meets the row at this one sample.
- At ss_cold_low, ff_hot_low and ff_passives_high, both benches stopped because the ILFD at the calibrated code does not run without injection (0.062, 0.005 and 0.000 V differential peak). Both benches set their drive from the free-running ILFD.
- mmd at ss_passives_low, code 1: the 80 ns prelude had not finished when signoff's 30-minute time-out ended the run.

### Since then

benches/loop_presets.toml now holds a band and DAC code for each crossing, named after the vco and
ilfd runs above, so neither bench stops for a missing code. The mmd bench has changed too: it now
injects the ILFD at 3.192 GHz instead of at twice its free-running frequency, which needed the ILFD
to start alone, drives the loop's own words, and its speed deck ties all ratio bits (see "MMD: a
falling ratio bit 0 taken one cycle late at ss_hot"). The duty bench now starts the DCC's control
node at vdd/2 and stops at 400 ns (see "CI over its 200 CPU-minutes").

`make crossings BENCHES=duty` and `make crossings BENCHES=mmd` then ran side by side on commit
676858f (2026-12-21, 06:33 UTC on), one sample each, no mismatch:

| bench | crossing | key figures | verdict | run |
|---|---|---|---|---|
| duty | ss_cold_low | band 6, DAC 3: VCO 3.1890 GHz, ILFD locked (ratio 2.00000, drift 0.013 deg, 0.370 V differential peak), duty 44.61 % in, 50.97 % out | pass | build/crossings/duty/ss_cold_low/command.log |
| duty | ff_hot_low | band 6, DAC 5: VCO 3.1953 GHz, ILFD locked (0.771 V), duty 49.91 % in, 50.56 % out | pass | build/crossings/duty/ff_hot_low/command.log |
| duty | ss_passives_low | band 9, DAC 1: VCO 3.1688 GHz, ILFD not locked (period ratio 1.95288, drift 424 deg); the bench fails on a duty that still moves (35.65 % then 30.72 %) | miss | build/crossings/duty/ss_passives_low/command.log |
| duty | ff_passives_high | band 4, DAC 5: VCO 3.1953 GHz, ILFD locked (0.361 V), duty 48.54 % in, 50.70 % out | pass | build/crossings/duty/ff_passives_high/command.log |
| mmd | ss_cold_low | DAC 3: no period error over ratios 12 to 20, jumps and the loop's words; delay 450.5 ps; ratio 12 divides up to 1.80 GHz | pass, with 12 % of speed margin | build/crossings/mmd/ss_cold_low/command.log |
| mmd | ff_hot_low | DAC 5: no period error; delay 319.9 ps; ratio 12 divides up to 2.70 GHz | pass | build/crossings/mmd/ff_hot_low/command.log |
| mmd | ss_passives_low | DAC 1: no figure. The ILFD did not lock to the 3.192 GHz injection (its output ran at 1.652 GHz), and the bench stops on that check | miss (ILFD) | build/crossings/mmd/ss_passives_low/command.log |
| mmd | ff_passives_high | DAC 5: no period error; delay 346.9 ps; ratio 12 divides up to 2.90 GHz; the ILFD's swing is only 0.158 V differential peak | pass | build/crossings/mmd/ff_passives_high/command.log |

The duty miss at ss_passives_low is the ILFD's: with the capacitors low its map sits above the
1.596 GHz it must reach (the ilfd miss above), and DAC code 1 does not hold the VCO's 3.169 GHz. The
MMD's speed margin is smallest at ss, 1.71 V, -40 C: ratio 12 stops dividing above 1.80 GHz, 12 %
over its 1.596 GHz input, against 2.00 GHz at ss_hot (mmd bench, by hand, 2026-12-21). The mmd
sweep ended with make's Error 1, as the target does when a run gives no figure (ss_passives_low).
CPU seconds of these runs: duty 146, 148, 128 and 134; mmd 532, 1125, 54 and 432, in the order
ss_cold_low, ff_hot_low, ss_passives_low, ff_passives_high.

## CPU time

CPU seconds of each run, from the shell's timer around signoff sim (ngspice included):

| bench | ss_cold_low | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| vco | 156 | 177 | 186 | 166 |
| ilfd | 819 | 871 | 326 | 1236 |
| pfdcp | 116 | 119 | 123 | 122 |
| mmd | 1 | 1 | 1 | 1 |
| duty | 1 | 1 | 1 | 1 |
| model | 366 | not run | not run | not run |

## Drawn ILFD from the seed

Every run above used the schematic ILFD with 0.7 pF for C1 and C2, the VCO buffer's resistive load
and probes started by a 1.5 pC kick. The ILFD and its DAC have since been drawn, with C1 and C2 cut
to 0.3 pF, the buffer drives the injection gate through its tuned load (vco_buf_load), and every
probe of the ilfd bench starts the divider from the 0.1 fC seed at two phases (README, ILFD start,
injection and coils). We ran the ilfd bench again at the four crossings on commit 440b481 with
`signoff sim --out DIR crossings/crossings.toml ilfd --corner C` (2026-12-23, 00:58 UTC on, the four
side by side at nice 19 beside a CI run), and then the duty bench with the codes those runs chose,
entered in benches/loop_presets.toml under each crossing's name.

| figure | ss_cold_low | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| codes the calibration ends on at 3.162, 3.192, 3.222 GHz (window) | 2 (0 to 5), 3 (0 to 6), 3 (0 to 7) | 2 (0 to 4), 4 (0 to 8), 4 (0 to 9) | 1 (0 to 2), 1 (0 to 3), 2 (0 to 5) | 4 (0 to 8), 4 (0 to 9), 5 (0 to 10) |
| ilfd_start; latest start of those codes from the seed (ns) | 1; 37.6 | 1; 83.8 | 1; 15.5 | 1; 47.1 |
| lower lock edge from the seed, by code (GHz) | 3.1127 (2), 3.1249 (3) | 3.1545 (2), 3.1636 (4) | 3.1222 (1), 3.1623 (2) | 3.0995 (4), 3.1072 (5) |
| lock_low_ghz against 3.10 (MHz of margin) | 3.1249 (-24.9) | 3.1636 (-63.6) | 3.1623 (-62.3) | 3.1072 (-7.2) |
| lock_high_ghz | 3.3250 (search end) | 3.3250 (search end) | 3.3250 (search end) | 3.3250 (search end) |
| lower end of a sweep from the code's start frequency (GHz) | 3.1057 (2), 3.1204 (3) | 3.1019 (2), 3.1163 (4) | 3.0824 (1), 3.0602 (2, sweep end) | 3.0607 (4, sweep end), 3.0714 (5) |
| codes that do not start without injection; start-up gain, code 0 to 15 | 0 to 2; 0.890 to 1.927 | 0 to 5; 0.770 to 1.320 | none; 1.229 to 2.297 | 0 to 8; 0.702 to 1.404 |
| smallest DAC step between live codes (MHz, counts) | 16.07, 2.57 | 9.04, 1.45 | 5.61, 0.90 | 23.91, 3.83 |
| injection gate at 3.192 GHz (V, half peak to peak) | 0.559 | 0.571 | 0.765 | 0.499 |
| replica headroom (V) | 0.094 | 0.220 | 0.132 | 0.216 |
| ILFD and buffer current (mA) | 1.190, 0.771 | 2.845, 0.831 | 3.121, 1.089 | 1.469, 0.703 |
| CPU seconds (user plus system of signoff sim) | 2478 | 3118 | 1985 | 3160 |

Windows now form at all three frequencies at every crossing, at ss_passives_low too, where the
schematic ILFD found none at 3.162 GHz, and every code the calibration ends on starts from the seed
and locks within the 16 settling cycles. The injection gate sees at least 0.45 V everywhere. The
lower lock edge misses the 3.10 GHz of the row at all four crossings, by 7 to 64 MHz:

- At ss_cold_low, ff_hot_low and ff_passives_high the core is weak. Three, six and nine of the
  lowest codes do not oscillate without injection, the start from the seed slows as the input falls
  away from the free-running frequency, and the lower edge moves up. At ff_passives_high code 4
  meets the row (3.0995 GHz), and only code 5, chosen at 3.222 GHz, misses it.
- At ss_passives_low the core is strong but the map is high: with the capacitors low the
  free-running frequencies run from 1657 to 1757 MHz over the DAC, and the window at 3.162 GHz holds
  only codes 0 to 2. Code 2, chosen at 3.222 GHz, locks only from 3.1623 GHz.
- The DAC step meets its 3 counts only at ff_passives_high. Where the steps are small, the windows
  span most of the DAC, and the codes chosen at 3.162 and 3.222 GHz lie only one or two codes
  apart.

At ff_hot_low, code 8 read a count of 255 at 3.192 GHz and widened the window to codes 0 to 8,
although its lock check from the seed failed (it started at 171 ns and slipped 15 degrees over the
judged cycles). A divider that slips by 0.14 % still counts within 1 of the locked count, so a
slowly starting code at the window's edge can move the calibration's middle code by one. Here it
moved it from 3 to 4.

The duty bench ran at the crossings' presets with the ILFD started from the same seed, the
corrector released at 40 ns and the run stopped at 320 ns (see the note "Duty bench: the ILFD
started by a kick"), one sample each, no mismatch (`signoff sim --out DIR crossings/crossings.toml
duty --corner C`, 2026-12-23, 02:37 UTC, the four side by side):

| crossing | band, DAC code | VCO (GHz) | ILFD: period ratio, drift (deg), differential peak (V) | duty in, out (%) | settling into 48 to 52 % (ns) | CPU seconds | verdict |
|---|---|---|---|---|---|---|---|
| ss_cold_low | 6, 3 | 3.1885 | 2.00000, 0.032, 0.330 | 43.79, 50.98 | 90.4 | 109 | pass |
| ff_hot_low | 6, 4 | 3.1942 | 2.00000, 0.021, 0.645 | 49.39, 50.55 | 138.3 | 93 | pass |
| ss_passives_low | 9, 1 | 3.1676 | 2.00000, 0.021, 0.776 | 46.79, 50.84 | 56.2 | 105 | pass |
| ff_passives_high | 4, 4 | 3.1949 | 2.00000, 0.042, 0.453 | 49.02, 50.71 | 123.2 | 99 | pass |

The duty row is met at every crossing, and the ILFD halves the VCO exactly at each preset code.
At ss_passives_low, where the schematic ILFD at code 1 did not hold the VCO, the drawn one with the
tuned buffer does.

The mmd bench now drives its ILFD as the ilfd bench does, through the VCO buffer and its tuned load
at the VCO's measured swing, started from the seed, with a 200 ns prelude (see the note "mmd bench:
ILFD driven by a stand-in for the VCO buffer"). It ran at tt and at the four crossings on the drawn ILFD
(`signoff sim --out DIR signoff/sarild.toml mmd --corner tt` and `... crossings/crossings.toml mmd
--corner C`, 2026-12-23, 02:13 to 02:55 UTC):

| corner | band, DAC code | divider input (GHz) | period errors over ratios 12 to 20, jumps and the loop's words | ILFD differential peak, injection (V) | CML2CMOS plus MMD delay (ps) | highest input for ratio 12 (GHz) | CPU seconds | verdict |
|---|---|---|---|---|---|---|---|---|
| tt | 6, 5 | 1.5960 | 0 | 0.694, 0.725 | 336.5 | 2.50 | 450 | pass |
| ss_cold_low | 6, 3 | 1.5959 | 0 | 0.345, 0.662 | 450.0 | 1.80 | 1733 | pass, with 12 % of speed margin |
| ff_hot_low | 6, 4 | 1.5961 | 0 | 0.655, 0.680 | 320.6 | 2.70 | 421 | pass |
| ss_passives_low | 9, 1 | 1.5959 | 0 | 0.902, 0.926 | 398.9 | 2.10 | 434 | pass |
| ff_passives_high | 4, 4 | 1.5959 | 0 | 0.463, 0.582 | 302.6 | 2.90 | 395 | pass |

The MMD divides every word at every crossing. Its speed margin is still smallest at ss, 1.71 V,
-40 C, where ratio 12 stops dividing above 1.80 GHz, 12 % over its 1.596 GHz input. The miss at
ss_passives_low in the earlier table came from the stand-in's weak injection and is gone.

## VCO at ss, 1.71 V, -40 C

The vco bench now prints the VCO's pushing (see doc/vco.md), and we ran it again at this crossing with `signoff sim crossings/crossings.toml vco --corner ss_cold_low` (2026-12-22, 22:53 UTC, 275 CPU-seconds). The ILFD in its load was the drawn one, and spice/vco_buf.spice already had its outputs meant for the coils of vco_buf_load, which the bench's deck did not yet hold.

| figure | ss_cold_low |
|---|---|
| f_low_ghz, f_high_ghz | 2.8532, 3.5087 |
| overlap_min_pct | 1.423 |
| kvco_mhz_per_v, kvco_flatness_pct | 120.24, 28.43 |
| cal_code, cal_vctrl_v | 6, 0.8066 |
| current_ma, swing_diff_peak_v | 4.237, 1.1545 |
| drift_mhz against drift_budget_mhz | 6.69 against 35.68 |
| push_vctrl_v (settled lock voltage at band 6) | 0.9285 |
| vco_pushing_mhz_per_v | -149.97 |

The range and overlap rows are met. Kvco flatness is 28.4 % over 0.6 to 1.2 V, so this crossing misses the flatness row as ss_hot and ff_cold do. Pushing is about -150 MHz/V against -79 to -87 MHz/V at the signoff corners. With the varactor taps held at 1.71 V in a scratch copy of the deck, the core alone gives -69.6 MHz/V here against -14.5 MHz/V at tt, because the tail runs in triode at 1.71 V and -40 C and the supply sets the core current (doc/vco.md has the split).

## Pump hold node at ss, 1.71 V, -40 C

`signoff sim crossings/crossings.toml pfdcp --corner ss_cold_low` (2026-12-22, 22:35 UTC, 100 CPU-seconds) gives hold_node_error_mv = 49.38 again, with the pump node at 0.8056 V against 0.855 V. To split it up we ran the bench's hold deck as an operating point (ngspice, 2026-12-22) at this crossing and at tt, with a 0 V source in the pump's output and, in a second run, the pump's output held apart from the filter.

| part of the pump node's offset (mV) | tt, 1.8 V, 27 C | ss, 1.71 V, -40 C |
|---|---|---|
| divider alone, against vdd/2 | +40.0 | +33.6 |
| offset sink through the divider | -24.9 | -23.6 |
| drop across the hold switch (XNT1, XPT1) | -16.6 | -59.3 |
| pump node, against vdd/2 | -1.5 | -49.4 |
| offset sink current (uA) | 25.0 | 24.5 |

In hold the pump's constant offset sink flows from the divider's midpoint through the transmission gate XNT1 and XPT1 into the pump node. At mid-rail each device of the gate has only vdd/2 of gate drive, which at ss, 1.71 V and -40 C is 0.855 V, little above either threshold. The gate's resistance therefore rises from about 0.66 kOhm at tt to 2.4 kOhm, and its drop from 17 to 59 mV. The top resistor's 9 % trim is set for the drop at tt. The drop is 37 mV at ss, 1.71 V, 27 C and 40 mV at ss, 1.8 V, -40 C, so low supply and cold both add to it.

The offset does not matter for lock. In hold, vctrl follows the pump node to 0.806 V. The pump works from 0.45 to 1.26 V at 1.71 V. The VCO locks at 0.93 V at this crossing (push_vctrl_v above, with the varactor bias settled), and the spread moves that down by about 0.11 V (spread_vctrl_low_v and spread_vctrl_high_v of the model run below), so lock stays at least 0.33 V inside the pump's range. The calibration counts the VCO with vctrl held at 0.806 V instead of 0.855 V. At 120 to 142 MHz/V that moves the VCO by 6 to 7 MHz, about half a count of 12.5 MHz, which the band's reach of 44 to 48 MHz either side of its setting takes up. No detector pulse occurs in hold.

The 39 mV that the earlier note treated as a fault is therefore not a lock limit. If it is to hold at this crossing, the hold switch can be made four times wider (XNT1 at w=40, XPT1 at w=80) with XRDT lengthened to l=6.90 (about 1.87 kOhm). In scratch operating points of the hold deck (2026-12-22) this gave -1.1 mV at tt, -20.8 mV at ss, 1.71 V, -40 C, +2.7 mV at ss, 1.71 V, 125 C, +6.3 mV at ff, 1.71 V, 125 C and -3.7 mV at ff, 1.89 V, -40 C, with nominal passives. The change has not been made.

## Loop model at ss, 1.71 V, -40 C

The model bench was added to crossings/crossings.toml with the same blocks as in signoff/sarild.toml, because the VCO's gain is least flat at this crossing. It ran with `signoff sim crossings/crossings.toml model --corner ss_cold_low` (2026-12-22, 22:28 UTC, 366 CPU-seconds), at band 6 and DAC code 3 from benches/loop_presets.toml, on the drawn ILFD. The widening coils in spice/sarild.spice changed while it ran, so its ILFD figures may mix two coil models. The bandwidth and margin do not depend on them.

| figure | row | ss_cold_low | verdict |
|---|---|---|---|
| bandwidth_mhz | 0.7 to 1.4 | 1.072 | met |
| phase_margin_deg | at least 50 | 54.7 | met |
| cal_locked | 1 | 0 | miss |

The bench printed Kvco 142.35 MHz/V at its operating vctrl of 0.7968 V, on the steepest segment, with local slopes of 87.7 to 142.8 MHz/V over 0.6 to 1.2 V. At the lowest slope it gives 0.703 MHz and 62.4 deg, and at the highest 1.075 MHz and 54.7 deg. Both rows therefore hold over the whole span of local slopes, although the bandwidth at the lowest slope is within 1 % of its floor.

The calibration did not end in lock. Its run ended with neither cal_done nor cal_fail, at band 9 and DAC code 10 with a count of 275. In the same run the ILFD's codes 0 to 2 did not oscillate and only codes 3 and 5 of those probed locked at 3.192 GHz, so code 10 lies outside the divider's window. This is the ILFD's miss at this crossing (third review E8) showing in the model's calibration.
