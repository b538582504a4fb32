# CI over its 200 CPU-minutes

## Failure

Once the loop locked at every corner, `bash .ci/run` on a clean clone of commit fba6613 (empty HOME,
8 cores, 2026-12-21) ended green in 46 minutes but took 206.8 CPU-minutes (user plus system of the
whole run, from /usr/bin/time), over the 200 that keep CI inside 120 minutes on two cores. A crossings
sweep ran beside it for its first 20 minutes. A second run of commit 68be635, with signoff held to
half the cores, took 225.4 CPU-minutes in 63 minutes while block benches ran beside it by hand, so
holding signoff back did not bring the time down and was taken out again.

The largest parts were the duty bench (ten mismatch samples at ss_hot, 214 to 286 CPU-seconds each,
42 minutes), the ilfd bench (45 minutes over three corners), the loop bench (60 to 67 minutes) and
the model bench, which runs twice at each corner because the lpf_r1_tenth fault reruns its row.

## Cause

Each duty sample ran 700 ns of the chain at 50 steps a VCO cycle, and most of that time the DCC was
not correcting. At the operating point its input has no clock, so its control node sits at a rail, and
the OTA's 20 uA tail slews the 4.2 pF integrator for about 300 ns before the output toggles at all. In
a nominal run by hand at ss_hot the output's first edge came at 328 ns and the duty settled near
650 ns, although the ILFD ran at full swing within the first 20 ns.

## Fix

The duty bench holds the DCC's control node at vdd/2, the OTA's own reference, through a switch that
opens at 20 ns, and stops at 400 ns. The bench's other checks stand: the duty must move by no more
than 0.2 points between the last two windows of 50 cycles, the waveform must reach the stop time, the
VCO must run within 25 MHz of 3.192 GHz and the ILFD must halve it exactly. In a nominal run by hand
at ss_hot with the switch opened at 100 ns, the duty was within 0.02 points of the 700 ns run's
50.66 % by 350 ns. The ten samples at ss_hot then read 50.30 to 51.06 % (50.31 to 51.06 % with the
700 ns run) at 145 to 173 CPU-seconds a sample (duty bench, schematic,
`signoff sim signoff/sarild.toml duty --corner ss_hot --samples 10`, 2026-12-21).

## Result

`bash .ci/run` on a clean clone of commit 2068e59 (empty HOME, 8 cores, 2026-12-21, nothing else
running) ended green in 45 minutes and 194.7 CPU-minutes, 5.3 under the limit. The margin is thin:
the same benches at the same corner read 5 to 15 % apart over the three runs of this day (the ilfd
bench at ss_hot 1021, 1096 and 1140 CPU-seconds; the vco bench at tt 208, 243 and 228), so the next
bench added to CI needs time found elsewhere first. The next cuts in view are the ilfd bench's
calibration probes, which read every code of a window 10 to 13 codes wide at each of three
frequencies, and the model bench, which runs twice at each corner.
