# Logic: edge cross-check failed on print resolution

The loop bench compares the last divider and reference edge pair, taken from the analog waveforms by meas, with the same pair taken from the d_cosim events. After 16 us on the transistor PFD, CP and LPF the two differed by 3 ps against a 2 ps tolerance. meas prints seven significant digits, which is 10 ps at 16 us, so the analog side was rounded and not wrong.

The bench now prints the difference of the two measured times as its own vector with ten digits and compares that. The stand-in run passes with it. The 16 us transistor run was made before this fix and was not repeated.
