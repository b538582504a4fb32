# ILFD DAC steps under 19 MHz

The calibration needs each DAC step to move the free-running output by 19 MHz or more (3 counts of 12.5 MHz at the VCO), so that a run of unlocked codes never reads as a window. With a flat tail the map had smallest steps of 8.3 MHz at tt, 6.8 MHz at ss_hot and 12.3 MHz at ff_cold (ilfd bench, schematic), and the ss_hot calibration ended on such a false window.

## Cause

The lock range is wide only in a narrow band of vtune, where the varactors are inverted and the oscillator is close to its start-up limit (see the note on start-up margin against lock range). That band moves with the corner: the code nearest 1.596 GHz sits at about 0.52 V at ss_hot, 0.70 V at tt and 0.81 V at ff_cold. The DAC must cover all three (0.42 to 0.88 V at its taps), and over that span the map moves by only 210 MHz at tt (1.541 to 1.753 GHz). Sixteen codes of 19 MHz need 285 MHz at every corner. The varactor tunes fast only near its threshold, and the codes past the start-up limit of one corner are needed by another.

## What was tried

- Taps spaced evenly in vtune (first cut of this DAC), then closer at the top where the varactor tunes fastest. The steps at tt went from 8 to 30 MHz to 8 to 17 MHz, with the smallest step at code 0, where the replica offset compresses the top taps.
- A DAC whose taps track the varactor threshold (string returned through an NMOS diode of the varactor's length). The diode's gate voltage moves only 0.64 to 0.71 V over the three corners, against 0.62 to 0.93 V for the start-up limit in vtune, so tracking would not hold the band in place, and it was not built.

A map of 285 MHz needs a larger share of the tank capacitance in the varactors. That share also sets the lock range, so it has to be chosen with the start-up margin, and it has not been tried.

## With the tracking tail

The tail that tracks the corner moves the ss_hot map up and the ff_cold map down, so the three maps now overlap (1.537 to 1.750 GHz at tt, 1.531 to 1.671 GHz at ss_hot, 1.543 to 1.839 GHz at ff_cold). The steps are smaller still: 6.4 MHz at tt, 5.4 MHz at ss_hot and 3.8 MHz at ff_cold, all between the top codes (0 to 3), where the varactors are inverted and tune slowly.

No false window arose, because almost every code now locks at the calibration frequencies. At 3.192 GHz the window spans codes 0 to 11 at tt, 0 to 12 at ss_hot and 0 to 10 at ff_cold, and its middle lies five or six codes inside the locking run. The rule still misreads the ends. At 3.162 GHz codes 9 and 10 at ss_hot, and codes 8 and 10 at tt, counted 253 against 252 for the locked codes, and were taken into the window although they slip. A window of three codes could therefore still be read from unlocked codes alone, if the lock range ever shrank to one or two codes. Steps of 19 MHz need a map of 285 MHz at every corner, about twice the 140 MHz at ss_hot, and were not reached.

## Across the crossings

On the drawn ILFD the steps stay under 19 MHz at most corners, and with the passives low no window can form at all. We read the free-running map and the loop gain with the ilfd bench's own free and admittance decks (benches/ilfd.py, run by hand on build/extracted/merged with the committed VCO buffer and coils, 22 December 2026), at every corner and crossing:

| corner | map (MHz) | dead codes | smallest step (MHz) | loop gain | vtune (V) |
|---|---|---|---|---|---|
| tt | 1552 to 1780 | 0 | 6.8 | 0.97 to 1.91 | 0.42 to 0.77 |
| ss_hot | 1552 to 1701 | 2 | 4.7 | 0.84 to 1.44 | 0.40 to 0.70 |
| ff_cold | 1554 to 1865 | 0 | 4.8 | 1.03 to 2.30 | 0.44 to 0.85 |
| ss_cold_low | 1594 to 1834 | 3 | 15.8 | 0.89 to 1.93 | 0.40 to 0.70 |
| ff_hot_low | 1612 to 1758 | 6 | 8.8 | 0.77 to 1.32 | 0.41 to 0.71 |
| ss_passives_low | 1658 to 1757 | 0 | 5.3 | 1.23 to 2.30 | 0.42 to 0.74 |
| ff_passives_high | 1614 to 1802 | 9 | 23.9 | 0.70 to 1.40 | 0.42 to 0.80 |

With the passives low the core draws 3.13 mA against 2.13 mA at tt, because the bias block's current rises to 72 uA against 50 uA with the resistors low, and the tail's reference subtracts from it a resistor current that rises less. The swing reaches 1.35 to 1.76 V, the varactors average their capacitance over it, and the whole DAC moves the map by 98 MHz.

The attempts below changed the extracted netlist by hand (varactor fingers, MIM sizes, device types) or replaced its DAC by a new schematic one, and ran the same decks.

1. Varactors of 400 um (80 fingers). The steps rose to 21 MHz at tt and ff_cold and the passives-low map reached 1394 to 1606 MHz, but the maps at tt, ss_hot and ff_cold fell by 90 to 155 MHz (tt 1438 to 1629 MHz) and the loop gain at the top codes fell to 0.62 to 0.76, with 8 codes dead at tt and 11 at ss_hot.
2. Varactors of 400 um with the DAC moved down to 0.24 to 0.58 V (taps of res_high_po_2p85, 1.91 to 3.88 um, ends of 23.08 and 3.70 um of 0p35), so that the varactors work below inversion. The maps were 1515 to 1703 MHz at tt, 1452 to 1612 MHz at ss_hot, 1548 to 1810 MHz at ff_cold and 1552 to 1656 MHz with the passives low, every code started except 5 at ff_passives_high, and the smallest steps were 6.1 to 14.2 MHz. The lock range did not hold. At tt the code nearest 1.596 GHz (code 6, 1602 MHz) did not lock at 3.10 GHz from the seed (period ratio 2.47), while the committed code 5 locked at 3.10 and 3.30 GHz in the same probe.
3. Varactors of 560 um with C1 and C2 cut to 10 x 10 um and the DAC of attempt 2. The tt map fell to 1381 to 1599 MHz with 3 codes dead, and the smallest step was 13 MHz.
4. Varactors of 320 um (64 fingers), the committed DAC. Every map reached 1.58 to 1.61 GHz (table below), but the lock rows at ss_hot were lost once the VCO buffer drove the ILFD through its tuned load, so the 280 um varactors are kept.

| corner | map (MHz) | dead codes | smallest step (MHz) | loop gain | code nearest 1.596 GHz |
|---|---|---|---|---|---|
| tt | 1499 to 1725 | 3 | 8.0 | 0.86 to 1.77 | 8 |
| ss_hot | 1512 to 1646 | 6 | 9.9 | 0.75 to 1.33 | 11 |
| ff_cold | 1490 to 1808 | 2 | 4.6 | 0.92 to 2.15 | 8 |
| ss_cold_low | 1554 to 1784 | 5 | 19.8 | 0.80 to 1.83 | 6 |
| ff_hot_low | 1574 to 1699 | 9 | 13.8 | 0.68 to 1.20 | 11 |
| ss_passives_low | 1576 to 1701 | 0 | 7.5 | 1.10 to 2.15 | 2 |
| ff_passives_high | 1596 to 1744 | 11 | 32.2 | 0.62 to 1.29 | 11 |

With 320 um every map reaches 1.58 to 1.61 GHz, the passives low included, and 1.596 GHz falls at code 8 at tt. Codes that do not oscillate alone still start and lock from the seed under injection (see the note on start-up margin). With the tuned buffer, however, they also lock at all three calibration frequencies, so at ss_hot the windows grew to codes 0 to 13 and 0 to 14 and their middles (codes 6 and 7, 1512 and 1522 MHz free-running) sit far below the target. The ilfd bench (benches/ilfd.py with the seed, run by hand on the extracted ILFD with 64 varactor fingers, ss_hot, 22 December 2026) found both codes locked down to 3.06 GHz, but code 6 locked at 3.228 GHz and not at 3.293 GHz, and code 7 did not start at 3.301 GHz (see the note on seeds that do not start far from the free-running frequency). With 280 um, code 6 locks at 3.10 and 3.30 GHz there. The smallest steps are still under 19 MHz at six of the seven corners, most of them at the low end of the map, where the varactors are fully inverted. Around the codes that the windows use the steps are 21 to 36 MHz at tt, ff_cold, ss_cold_low and ff_passives_high, but 13 to 14 MHz at ss_hot and ff_hot_low and 8.5 MHz with the passives low. Steps of 19 MHz at every corner need a map of about 285 MHz where the varactors tune, and the first two attempts show that the share that gives it moves the calibrated codes below inversion, where the lock range is lost.

## With the probes from the seed

The CI run of e2156b7 (2026-12-23) started every count probe from the seed. No window formed from unlocked codes alone, but the ends still took in codes that slip. At ss_hot, code 12 at 3.222 GHz did not lock (period ratio 1.98885, 60 degrees of drift over the judged cycles) and counted 258 against 257 for codes 0 to 11, so the window ran from 0 to 12 and the calibration ended on code 6 instead of 5. Code 6 locks from the seed from 3.0980 GHz and code 5 from 3.0859 GHz, so this one count costs 12 MHz of the lower lock margin, which is 2.0 MHz at ss_hot. At the crossing ff_hot_low, code 8 at 3.192 GHz did the same (ilfd bench, crossing run of 2026-12-23). Steps of 3 counts would keep a slipping neighbour out of the window.
