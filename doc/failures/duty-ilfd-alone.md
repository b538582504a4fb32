# Duty bench ran the ILFD alone

The duty bench judges the corrector's output duty after settling, with CML2CMOS and the DCC driven by the ILFD as it runs in the chip. In the ten-sample run at ss_hot, sample 7 stopped with "the ILFD at code 6 does not run (0.011 V differential peak)" and the bench exited 1, so the duty_cycle row had no value. The other nine samples read 50.62 to 50.90 % (duty bench, schematic).

## Cause

The bench ran the ILFD alone before measuring. It kicked the free-running ILFD at its preset DAC code, took its swing and common mode after 40 ns, and then drove CML2CMOS and the DCC from a 1.6 GHz sine source at that swing. In the chip the ILFD never runs alone, because the VCO buffer injects it from the moment the VCO starts. At ss_hot the core's loop gain at code 6 is about 1 (1.01 in the ilfd bench with nominal devices, as the note "ILFD start-up margin costs lock range" records), so mismatch puts some samples below 1. Sample 7 is one of them. Its kick rings down, yet under injection it divides. The bench therefore stopped on a state the chip never reaches, and the sine source also stood in for the ILFD's own waveform.

## Fix

The bench now runs the chain as the chip does: bias, the VCO with its coil at its preset band, vco_buf, the ILFD at its preset DAC code with its coils and ilfd_dac, CML2CMOS with the MMD's input as its second load, and the DCC into 100 fF. Both codes come from the loop presets, and the bench prints the run that chose them. A source holds vctrl at vdd/2, which is where the calibration leaves the VCO. The bench then checks these points in the same run:

- The VCO runs within 25 MHz of 3.192 GHz over the judged window.
- The ILFD is locked at exactly half the VCO over the judged 50 output cycles. The period ratio must be 2 within 0.1 % and the phase against the VCO must drift by less than 1 degree. The bench prints both figures and exits 1 if either check fails.
- The duty moves by no more than 0.2 points between the last two windows of 50 cycles, and the waveform reaches the stop time.

At ss_hot the VCO at vdd/2 runs at 3.178 GHz. That is 14 MHz below the target, and well inside the 3.075 to 3.312 GHz that the ilfd bench locks at code 6 (see the note "ILFD does not hold 3.10 to 3.30 GHz at ss_hot"). The run's own lock check confirms the lock there.

The run is 700 ns long with 50 steps a VCO cycle. The DCC leaves its start-up state only after about 300 ns at ss_hot, and then settles slowly. In a scratch run of sample 7 that stopped at 600 ns, the last two windows still differed by 0.17 points, too close to the 0.2-point limit. A sample costs 200 to 275 CPU-seconds, against the minute a sample in the CPU plan. Half the step (25 steps a VCO cycle) cut this to about 150 s, but it put the VCO about 12.5 MHz low, so it was not used.

Duty bench at ss_hot, ten mismatch samples, schematic, `signoff sim signoff/sarild.toml duty --corner ss_hot --samples 10 -j 2`:

| sample | VCO (GHz) | ILFD swing, differential peak (V) | ILFD drift (degrees) | duty at DCC input (%) | duty_pct (%) | CPU (s) |
|---|---|---|---|---|---|---|
| 1 | 3.1782 | 1.129 | 0.041 | 48.86 | 50.95 | 239 |
| 2 | 3.1785 | 1.069 | 0.024 | 50.20 | 50.48 | 237 |
| 3 | 3.1788 | 1.068 | 0.025 | 49.16 | 50.66 | 235 |
| 4 | 3.1783 | 0.974 | 0.021 | 48.94 | 50.78 | 234 |
| 5 | 3.1785 | 1.205 | 0.041 | 48.53 | 50.33 | 254 |
| 6 | 3.1785 | 1.044 | 0.026 | 47.91 | 50.44 | 256 |
| 7 | 3.1787 | 1.033 | 0.022 | 48.93 | 50.57 | 251 |
| 8 | 3.1780 | 0.984 | 0.023 | 47.92 | 51.06 | 254 |
| 9 | 3.1776 | 1.058 | 0.026 | 48.94 | 50.64 | 199 |
| 10 | 3.1781 | 1.025 | 0.022 | 49.72 | 50.31 | 206 |

Every sample reads a period ratio of 2.00000. The row is met at 50.31 to 51.06 %. At one sample without mismatch, tt reads 50.76 % (VCO 3.1929 GHz, ILFD swing 0.850 V, 272 s) and ff_cold reads 50.77 % (3.1876 GHz, 0.553 V, 273 s), both locked.

## ILFD start-up margin

Sample 7 is a design finding. The ILFD is meant to start alone with a loop gain of 2 or more at every corner and code, and this sample shows how far it is from that at ss_hot. We reran the ILFD alone at code 6 in a scratch deck, loaded by CML2CMOS, with the sample-7 mismatch at ss_hot and the same kick, for 200 ns (schematic):

| time after the kick | 1 ns | 10 ns | 20 ns | 30 ns | 40 ns | 60 ns |
|---|---|---|---|---|---|---|
| tank swing, differential peak (V) | 0.622 | 0.248 | 0.066 | 0.014 | 0.003 | 0.0002 |

The swing falls by a factor of about 4.8 every 10 ns (a time constant of about 6.4 ns), with vtune at 0.630 V. In the earlier bench the other nine samples free-ran at 1.571 to 1.595 GHz with output swings of 0.60 to 0.96 V, so code 6 at ss_hot sits at the edge of starting under mismatch. Under injection, sample 7 locks with an output swing of 1.03 V, as large as that of the samples that do start alone.

The chip divides as long as the VCO runs. Without a margin to start alone, however, the ILFD depends on the injection to keep it running. Where the input leaves the lock range, such a core stops instead of beating, as the design review found at the upper lock edge at tt (finding T11), and a calibration count can then read no output rather than a wrong frequency. This stays open with the start-up margin in the note "ILFD start-up margin costs lock range".
