# ILFD phase keeps creeping after lock

With the injection on, vtune rose by about 25 mV over the first 100 ns (0.62 V to 0.645 V at code 3 and 3.162 GHz), and the locked output phase followed it. After 30 ns of settling, codes that were clearly locked (period ratio 2.0002) still drifted 1 to 2.4 degrees over the judged 50 cycles and were counted as unlocked, so the calibration found windows of a single code. The first fix was 70 ns of settling, which made the bench cost about 25 CPU-minutes a corner.

## Cause

The creep is not caused by the injection. It appears in the same way without injection, from the start of oscillation (ss_hot, code 8, vtune 0.42 V at the start rising to 0.48 V over about 100 ns). As the tank swing builds up, the mean charge on the varactor gates changes, because their C-V curve is not linear. The gates (td, ts) reach vtune only through the widening coils, so this charge (about 150 fC, from the integrated coil current) is drawn from vtune and returned by the DAC. We estimate the DAC source resistance (string, transmission-gate tree and the 5 kOhm filter) at about 14 kOhm, working into about 3 pF of varactor gate, which gives the observed time constant of 15 to 35 ns. Shrinking the DAC filter alone did not help because the varactor gates are the larger capacitance.

Sense sources in series with the DAC, the coils and the ILFD vtune pin showed the charging current (11 uA in the first 15 ns). Once settled, vtune stays within 2 mV of the DAC tap under injection (tt, 150 ns runs).

## Fix

The free runs of the bench now hold vtune on a 100 pF capacitor, charged to the operating point, so that a 40 ns run reads the settled frequency. The first cut read the free-running frequency while vtune was still 10 to 40 mV low.

We tried the same hold on the lock probes, released after 10 to 25 ns, to cut the 70 ns of settling. The release left a step of about 10 mV on vtune under injection, which decayed through the judged cycles. With a 10 ns hold the tt calibration at 3.222 GHz found codes 4 to 7 instead of 0 to 5 and chose code 5, and the bench reported lock edges of 3.118 and 3.294 GHz, although 150 ns runs without a hold locked code 5 at 3.111 and 3.311 GHz. The probes therefore still settle for 70 ns without a hold. That setting is conservative, because it judges some codes near the window edges as unlocked.

In the chip the ILFD runs continuously, and the calibration settles for 16 reference cycles (160 ns, at least 4.5 time constants) after each DAC step, so the effect is limited to start-up and code changes. A DAC with four times the string current and no filter resistor cut the time constant from about 35 ns to 15 ns at ss_hot. It was not kept, because it costs 0.15 mA and does not remove the need for settling in the bench.

The lock probes were later cut to 25 ns of settling with vtune held. At ss_hot that was too short for codes near a loop gain of 1, which pull in over 40 to 60 ns (see the note on the ss_hot lock range), so they now settle for 60 ns.
