# ILFD drive against the VCO

The ilfd bench does not simulate the VCO in its lock probes. It drives the VCO buffer with two sine sources, each through half the parallel resistance of the VCO tank (source_ohm), at the swing and common mode that the VCO gives at its preset band in the same run. The ILFD then starts from a 0.1 fC differential seed across its tank, at two phases a quarter of an output period apart. To check that this drive gives the lock edge that the real VCO gives, benches/ilfd_drive.py finds the lower lock edge of the preset DAC code twice at one corner:

- Drive A is the ilfd bench's own probe (Bench.probe), bisected between 3.192 GHz and 3.05 GHz to 5 MHz.
- Drive B replaces the sine sources with the VCO core (spice/vco.spice) and its tank (vco_tank), with vctrl held by a DC source. The buffer, its load (vco_buf_load) and the ILFD chain are those of the ilfd bench. The edge is bisected over vctrl until the VCO frequencies read at the two ends of the bracket lie within 5 MHz.

Both drives use the ilfd bench's seed, lock judgement and probe lengths. A probe runs 50 ns after the seed and, if it has not locked, again with 160 ns, before the 50 judged output cycles. In drive B the lock is judged against the VCO's own tank voltage, and the VCO frequency is read from that waveform over the judged cycles.

## Drive B

The VCO starts from a 2 mA, 200 ps kick with its varactor bias settled for the first 5 ns, as in the vco bench's step deck (see the note on the varactor taps at the start). The ILFD's seed is applied 20 ns after the VCO's start, so the ILFD starts on a VCO that has settled, as after a DAC step. The injection is common mode, but the VCO's start leaves 0.08 to 0.22 mV across the ILFD's tank before the seed in the runs below, through the drawn cell's asymmetry. Three to five nanoseconds after the seed the tank holds 0.3 to 0.8 mV.

Five tuning runs without a seed (vctrl 0 to 1.2 V in steps of 0.3 V, read over 15 to 20 ns) give the vctrl at which the VCO runs at 3.192 GHz and 3.05 GHz, and these bound the bisection. A band that still locks at vctrl = 0 V cannot reach the edge. The search then continues in the next slower band, from the lowest frequency that the preset band reached.

## Running

`make ilfd-drive` runs the script at ss_hot, and `make ilfd-drive CORNER=tt` at another corner of the locked limits. The target is not part of CI. signoff has no bench for this check, so the script writes the corner's model header (from the corner's process, temperature, supply and passives) and the ilfd bench's cells (the drawn ilfd and ilfd_dac as extracted, the other blocks from their schematics) into DRIVE_DIR/CORNER, which is build/ilfd_drive by default. The band and DAC code are read from benches/loop_presets.toml.

The script prints both edges and their difference, the VCO swing at the buffer input in both drives, and the CPU seconds of each drive. It exits with 1 on a failed simulation, an unreadable waveform, a bracket whose near end does not lock, or a VCO whose frequency is not monotonic in vctrl.

## Results at ss_hot

| Figure | Drive A (sine) | Drive B (VCO) |
|---|---|---|
| Band, DAC code | 4 (swing and common mode), 5 | 5 at the edge (4 reaches 3.1128 GHz only), 5 |
| Lower lock edge (GHz) | 3.0899 | 3.0900 |
| First unlocked point (GHz) | 3.0855 | 3.0864 |
| vctrl at the edge (V) | | 0.4544 |
| Buffer input at the edge, differential peak (V) | 0.7434 | 0.7098 |
| Injection at the ILFD, peak (V) | 0.5334 | 0.5222 |
| CPU seconds | 823 | 1377 |

The edges differ by 0.1 MHz, well inside the 5 MHz resolution, so the sine drive gives the same lower edge as the real VCO at ss_hot. These are from `make ilfd-drive` at ss_hot (2026-12-22, 23:41 UTC, 1400 s wall time with the two drives side by side) on the drawn ILFD and DAC, with the band and code of the presets (vco bench cal_code 4, ilfd bench calibrated_code 5 at ss_hot). The sine drive's free-running VCO ran at 3.1890 GHz with a swing of 0.748 V in the same run.

A least-squares fit of the first five harmonics to the last 30 ns of the two edge probes of that run (3.0899 and 3.0900 GHz, second seed phase) gives:

| At the edge | Drive A | Drive B |
|---|---|---|
| Buffer input, fundamental (V) | 0.7426 | 0.7072 |
| Buffer input, third harmonic (mV) | 3.1 | 5.9 |
| Injection node, fundamental (V) | 0.5264 | 0.5153 |
| Injection node, second harmonic (mV) | 25.2 | 24.6 |
| ILFD tank, output fundamental (V) | 0.4346 | 0.4336 |

The real VCO swings 5 % less at the edge than the sine drive, because it runs in band 5 at a low vctrl while the sine amplitude is the swing of band 4 near 3.19 GHz. The buffer compresses that to 2 % less injection, too little to move the edge by the 5 MHz resolution. The VCO's third harmonic (0.8 % against 0.4 %) and the loading of its tank by the buffer do not show at this resolution either.

Note that the edge is reached with little time to spare. At the edge both drives locked only in the 160 ns probe, with the envelope at 90 % of its final value 112 to 151 ns after the seed (against 160 ns).

## Results at tt

| Figure | Drive A (sine) | Drive B (VCO) |
|---|---|---|
| Band, DAC code | 6 (swing and common mode), 5 | 8 at the edge (6 reaches 3.1316 GHz and 7 reaches 3.0919 GHz only), 5 |
| Lower lock edge (GHz) | 3.0633 | 3.0669 |
| First unlocked point (GHz) | 3.0589 | 3.0637 |
| vctrl at the edge (V) | | 0.3200 |
| Buffer input at the edge, differential peak (V) | 1.0107 | 0.9500 |
| Injection at the ILFD, peak (V) | 0.6940 | 0.6847 |
| CPU seconds | 683 | 1187 |

These are from `make ilfd-drive CORNER=tt` (2026-12-23, 00:05 UTC, 1231 s wall time), with band 6 and code 5 from the presets (vco bench cal_code 6, ilfd bench calibrated_code 5 at tt). The sine drive's free-running VCO ran at 3.2031 GHz with a swing of 1.015 V. The VCO drive's edge lies 3.6 MHz above the sine drive's, inside the 5 MHz resolution. At 3.0637 GHz the VCO drive locked from the first seed phase and slipped 1.34 degrees over the judged cycles from the second, against the 1 degree limit.

Band 8 swings 6 % less than band 6 at the buffer input (fundamentals of 0.955 V and 1.009 V at the two edges), and the injection fundamental is 1.3 % lower (0.670 V against 0.679 V). The edge moves in the direction that the smaller injection gives, by less than the resolution. The sine drive at the preset band's swing therefore gives the lower edge within 5 MHz at both corners, although the real VCO reaches the edge only one band below its preset band at ss_hot and two bands below it at tt, where it swings less.
