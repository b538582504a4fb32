# ILFD lock probes started by a kick

The ilfd bench started every lock probe with 1.5 pC on one tank node. The chip never has such a kick. Run from rest with the real VCO core and buffer at ss_hot, the drawn divider at its calibrated code did not lock at 3.100 GHz and locked only from about 3.112 GHz, while the bench reported lock down to 3.086 GHz (design review E11).

## Cause

ngspice's devices are silent in a transient, and the injection reaches the tank in common mode. The divide-by-2 mode is differential, so without a kick it has nothing to grow from, and with the kick it starts near its full swing. The kick skips the growth that decides whether a code starts at all, and a large start also lets a code near its lock edge fall into lock that would not have pulled in from a small signal. Near the lower edge at ss_hot the growth under injection is slowest, so that is where the kick flattered the bench most.

## Fix

Every probe now starts the ILFD from a differential impulse of 0.1 fC across the tank (`seed()` in benches/ilfd.py), about 0.14 mV on the tank's 0.7 pF. A lock judgement runs it at two phases, the second a quarter of an output period after the first, and both must lock. The calibration counts after 16 reference cycles, so a probe is judged on the 50 output cycles that follow 160 ns after the seed. It first runs with only 50 ns before those cycles, and only a probe that is not locked by then runs again at the full length. The envelope of the tank gives the start time and growth rate of every probe, and a probe whose envelope still grows in its judged cycles counts as unlocked. The kick stays in the free-running map, which measures the oscillator alone.

With the seed and the tuned buffer load (doc/failures/vco-buffer-rc-load.md), `signoff sim signoff/sarild.toml ilfd --corner ss_hot` on 2026-12-22 gave:

- code 5, calibrated at 3.162, 3.192 and 3.222 GHz, started in 35 to 38 ns at both phases;
- at 3.086 GHz the start took 153 ns, with the envelope growing at 55 per microsecond, and at 3.075 GHz the seed did not grow at all;
- the sweep down from 3.162 GHz held lock to its end at 3.061 GHz, 25 MHz below the edge from the seed;
- lock_low_ghz 3.0859 and lock_high_ghz 3.3250, so 14.1 MHz of margin at the lower edge.

The lower edge is therefore set by the start, not by the hold range, and the bench reads it from the start.
