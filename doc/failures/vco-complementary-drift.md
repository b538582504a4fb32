# VCO drift over temperature with the complementary core

With the complementary core first sized for the cold start (nfet pair 300 um, pfet pair 600 um, both l=0.15), the calibrated code at tt fell by 125 MHz from -40 C to 125 C at a fixed vctrl, against a budget of about 21 MHz. The earlier nfet-only core drifted by 10 MHz.

## Where it came from

Runs by hand at tt with code 0 and the varactors taken out showed where it comes from:

| Pair (nfet / pfet, um) | Reference | Drift at code 0 |
|---|---|---|
| 300 / 600 | bias block | -3.7 % |
| 300 / 600 | 50 uA source | -3.7 % |
| 150 / 600 | 50 uA source | -4.0 % |
| 300 / 300 | 50 uA source | -2.3 % |
| 400 / 200 | 50 uA source | -1.9 % |

The drift falls with the bank capacitance switched in (-3.7, -2.7 and -1.7 % at codes 0, 7 and 15), so it sits in the fixed part of the tank and not in the varactors. The wide pfet pair runs close to weak inversion, and its large-signal capacitance grows as its threshold falls with temperature. The bias block added to it, because its beta-multiplier reference rises from 39 uA at -40 C to 64 uA at 125 C and a larger swing lowers the frequency.

With the pair at 400 um (nfet) and 200 um (pfet), the vco bench gave -84.75 MHz at tt against a budget of 28.57 MHz, and -107.77 MHz against 30.13 MHz at ff_cold.

## What we tried

Every run below is the vco bench deck at tt, code 7, vctrl 0.9527 V, with the bias block of the cold-state fix, run by hand. Ideal sources stand in where the table says so.

| VCO reference and taps | Core current at -40, 27, 125 C (mA) | Drift (MHz) |
|---|---|---|
| beta multiplier, as before | 2.18, 2.84, 3.76 | -84.8 |
| flat, from the pump's (vdd/2)/R branch | 2.85, 2.86, 2.86 | -48.0 |
| flat, every tap falling a further 1.2 mV/C (ideal sources in series) | 2.86 | -29.7 |
| flat, top tap alone falling a further 1.2 mV/C | 2.86 | -31.6 |
| flat, bottom tap alone falling a further 1.2 mV/C | 2.86 | -47.4 |
| ideal source falling 0.18 %/C | 3.08, 2.85, 2.52 | -34.0 |
| ideal source falling 0.30 %/C | 3.28, 2.85, 2.18 | -25.0 |

A flat tail takes out the 37 MHz that the rising reference added. The rest follows the swing: a larger swing at the same code lowers the frequency by about 2 MHz for each uA of reference at -40 C. Moving the taps works only through the top segment, which needs its tap above vdd in the cold, so we did not use it.

At 125 C the frequency does not keep rising as the current falls. At ss_hot (code 4, 0.9636 V) it peaks with a reference of 37 to 40 uA (2.2 to 2.4 mA in the core) and falls again below that:

| Reference (uA) | 25 | 30 | 35 | 40 | 45 | 50 | 60 |
|---|---|---|---|---|---|---|---|
| Frequency at 125 C (GHz) | 3.1831 | 3.1941 | 3.2017 | 3.2035 | 3.2003 | 3.1946 | 3.1792 |
| Swing (V) | 0.407 | 0.524 | 0.632 | 0.722 | 0.795 | 0.853 | 0.950 |

The first reference that falls with temperature forced two stacked low-density diodes less one dense diode across a resistor (62, 50 and 34 uA at tt). It gave -22.3 MHz at tt, +5.1 MHz at ff_cold and -44.6 MHz at ss_hot, where the core fell to 1.88 mA at 125 C, past the peak above. With the core mirror raised by 15 %, the drift became -0.9 MHz (tt), -23.8 MHz (ss_hot) and +26.3 MHz (ff_cold), and the ff_cold bench run gave +36.0 MHz against a budget of 26.7 MHz with 4.43 mA in the core.

## Fix

ib_vco now comes from its own reference in the bias block: a loop like the pump's forces two stacked low-density diodes across a resistor, which gives 58, 50 and 39 uA at -40, 27 and 125 C (tt). The pump's ib_cp and the other outputs are unchanged. The core mirror in the VCO is x3.45 (was x3), so the core draws 3.3 mA at tt. The pair, the bank and the varactors are as before.

| Corner | Drift (MHz) | Budget (MHz) | Core current (mA) |
|---|---|---|---|
| tt | +0.47 | 18.57 | 3.343 |
| ss_hot | -15.04 | 32.19 | 2.528 |
| ff_cold | +5.26 | 24.32 | 4.191 |

The swing now follows the reference, and that moved the Kvco flatness (see the note on Kvco flatness against swing).
