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
