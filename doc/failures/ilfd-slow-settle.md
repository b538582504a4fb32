# ILFD phase keeps creeping after lock

With the injection on, vtune rises by about 25 mV over the first 100 ns (0.62 V to 0.645 V at code 3 and 3.162 GHz), and the locked output phase follows it. After 30 ns of settling, codes that were clearly locked (period ratio 2.0002) still drifted 1 to 2.4 degrees over the judged 50 cycles and were counted as unlocked, so the calibration found windows of a single code.

Reducing the DAC filter (20 kOhm to 5 kOhm, 0.8 pF to 0.2 pF on each side of vtune) and widening the selector switches did not change the creep, so the DAC time constant is not the cause. Some DC current from the drain and source of the injection device reaches vtune through the widening coils, and its source has not been found.

The bench now settles for 70 ns before it judges lock. Code 5 still shows 1.2 and 1.0 degrees of drift at 3.162 and 3.192 GHz, so the windows are cut short on the high-frequency side and the calibrated code is lower than the lock ranges would allow. The cause must be found before the bench time (about 25 CPU-minutes a corner) can be cut.
