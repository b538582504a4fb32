# ILFD does not start from the seed far from its free-running frequency

With the VCO buffer's tuned load, a lock probe started from the thermal-level seed failed in two ways near the row limits at ss_hot, although the same code locked there when it was already running.

- On the drawn ILFD, code 7 (1615 MHz free-running) did not start at 3.10 GHz. The tank reached 13 mV after 200 ns, with a growth rate of 25 /us. Codes 5 and 6 started and locked at 3.10 GHz in 78 and 103 ns.
- With 320 um varactors, code 7 (1522 MHz free-running) did not start at 3.301 GHz. The tank stayed at 0 V. Swept from lock at 3.192 GHz, the same code held lock to 3.301 GHz.

These are lock probes of the ilfd bench (benches/ilfd.py, seed at two phases, 160 ns before the 50 judged cycles), run by hand at ss_hot on the extracted ILFD with the tuned buffer and the sized widening coils, 22 December 2026.

## Cause

From the seed the divide-by-2 mode grows only through the injection's parametric gain and the core's own gain. Both fall as the input moves away from twice the free-running frequency, so near the edge of a code's lock range the growth rate drops from 250 to 300 /us to under 30 /us. A running divider pulled across the same frequency stays locked, because it only has to hold its phase. The swept edge of the bench therefore lies beyond the edge from the seed, and the fixed-frequency probes are the ones to believe.

The tuned buffer also widens the windows. Codes that do not oscillate alone lock at all three calibration frequencies, so at ss_hot with 320 um varactors the windows ran from code 0 to 13 and 14, and their middle codes sat 70 to 90 MHz below the calibration frequencies at the output, near the top of their lock range.

## Status

Not fixed. The 280 um varactors are kept, with which the code that covers both rows at ss_hot (code 6) starts in 103 ns at 3.10 GHz. A DAC whose top codes still tune at ss_hot would keep the windows centred. The start time near each row limit, at the calibrated code, has to be checked at every corner from the seed once the bench runs with the tuned buffer.
