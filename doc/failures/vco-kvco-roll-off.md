# Kvco fell off above 1.05 V

With four identical l=0.5 varactor segments and gate taps up to vdd, the gain over 0.6 to 1.2 V was 143 MHz/V and dropped by 20 to 60% above 1.05 V. The top segment is already biased at vdd, so its C-V step cannot be moved up by its tap.

A short channel (l=0.15) on the top segment moved its step down, not up. A long one (l=1) moves it up by about 0.1 V, and the bench confirmed the flatter curve. The top segment is now 22 um at l=1 and the lower three are 16, 22 and 22 um at l=0.5, on taps at 0.88, 0.76 and 0.64 of vdd. At tt the largest local slope over 0.6 to 1.2 V is within 7.2% of the mean. The gain above 1.2 V still falls to about half, which only matters near the top of the pump's range.

The flatness does not hold at the other corners. The bench gives 20.7% at ss_hot (code 3) and 17.9% at ff_cold (code 10), where the top segment's step moves up with the 1.89 V tap and the smaller swing sharpens every step. Doubling the pair for a steadier swing brought ff_cold to 31% in a run by hand (fast fets at 1.89 V and -40 C, without the resistor and capacitor corner), so that change was not kept.

The nfet-only core (see the note on the cold start) holds the swing between 0.47 and 0.57 V over the corners, against 0.27 to 0.82 V before. With it and the diode-based taps, the flatness is 4.6% at tt, 10.5% at ss_hot (code 4) and 5.6% at ff_cold (code 10). At ss_hot the local slope still falls above 1.05 V, where the top segment on vdd has finished its step.

At ss, 1.71 V and -40 C the flatness is 28.4 % (code 6, Kvco 120.2 MHz/V), where the tail runs in triode and the swing is 1.15 V against 1.01 V at tt. The model bench at that crossing still meets both loop rows: bandwidth 1.072 MHz and phase margin 54.7 deg at its operating Kvco of 142.4 MHz/V (0.797 V, on the steepest segment), and 0.703 MHz with 62.4 deg at the lowest local slope of 87.7 MHz/V, just above the 0.7 MHz floor. Both ends of the local slope meet the rows, so they hold wherever the lock voltage falls between 0.6 and 1.2 V. (`signoff sim crossings/crossings.toml vco --corner ss_cold_low` and `... model --corner ss_cold_low`, 2026-12-22.)
