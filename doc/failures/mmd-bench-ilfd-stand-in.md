# mmd bench: ILFD driven by a stand-in for the VCO buffer

The mmd bench runs the ILFD, CML2CMOS and the multi-modulus divider together at one corner. The ILFD is injected at 3.192 GHz at the preset DAC code of the corner, and its outputs drive the bench's own CML2CMOS and divider. The bench checks that the divider input runs at the injected half rate before the words start, that every period matches its ratio over static, MASH-like and loop words, and it reads the supply currents, the delays and the highest input frequency at which ratio 12 still divides.

## The failure

At the crossing ss_passives_low the bench stopped in its prelude:

```
mmd bench failed: clock period 6.04353e-10 s where 6.26566e-10 s was due
```

The divider input ran at 1.655 GHz instead of 1.596 GHz, so the ILFD at DAC code 1 was not locked to the injection. The ilfd bench at the same crossing, with the real VCO buffer, locks code 1 from the seed from 3.1222 GHz up, so the failure came from the testbench and not from the design.

## Cause

The bench took its ILFD from `ilfd_source()` in benches/duty.py. That deck is a stand-in for an earlier buffer: a sine of 0.5 V peak to peak (0.25 V peak) through 250 Ohm straight into the injection node, and a 1.5 pC kick on one tank node to start the divider. The design has moved away from it in two ways:

- The VCO buffer (spice/vco_buf.spice) now drives the injection node through its tuned load (`vco_buf_load`, a 13.9 nH coil from each output to the buffer supply). This gives 0.53 to 0.93 V, half peak to peak, at the injection node, two to four times the stand-in's amplitude.
- Every lock probe of the ilfd bench starts the ILFD from a 0.1 fC differential seed, at two phases, because the chip has no kick. The 1.5 pC kick, 15,000 times the seed's charge, starts the tank near its full swing and skips the growth that decides whether a code starts.

With the weak injection, code 1 at ss_passives_low does not pull in to 3.192 GHz and the ILFD runs near its free-running frequency. The stand-in therefore tested a drive that the chip no longer has.

## Fix

The mmd bench now drives the ILFD with the ilfd bench's own lock probe circuit, through the functions of benches/ilfd.py:

- The VCO is run first at the corner's preset band from benches/loop_presets.toml (`Bench.vco`, which uses `vco_deck`), and its frequency, differential swing and common mode are printed (`vco_band`, `vco_freq_ghz`, `vco_swing_v`, `vco_common_v`).
- `ilfd_circuit()` supplies two sines at 3.192 GHz with that swing and common mode, each through the source resistance of the VCO tank (`source_resistance()`, 120 Ohm), the VCO buffer with `vco_buf_load`, the ILFD at the preset DAC code with its coils and DAC, the vtune hold (`HOLD`) and the ilfd bench's supplies. The ILFD is started by `seed(TARGET_HZ, 0)`. No kick is applied.
- The chain of the ilfd bench ends in a CML2CMOS of its own with two 10 fF loads. These three lines are removed, so that the ILFD outputs drive only the bench's converter on its own supply (vddc), whose current is read. The bench stops with an error if the lines are not found.
- The ilfd bench's supplies include `VDDB` for the VCO buffer, which clashed with the mmd deck's `vddb` (ngspice names are not case sensitive). The supply of the ratio bit buffers is renamed `vddr`.
- The prelude is lengthened from 80 ns to 200 ns, because the calibration allows 16 reference cycles (160 ns) for the ILFD to start from the seed and lock. The input period is read after the seed time plus those 160 ns (162 ns), rather than after half the prelude, so a start that is slower than the calibration allows fails the check.
- The injection amplitude is printed as `injection_amp_v`, half the peak-to-peak voltage at the injection node over the divider window.
- `vco` and `vco_buf` are added to the mmd cell lists in signoff/sarild.toml and crossings/crossings.toml, so that signoff hands the bench those netlists.

All other checks, words, loads and limits are unchanged. Note that the deck keeps its maximum time step of 12.5 ps (50 points a divider input period), which is half the resolution of the ilfd bench's probes (50 points an injection period). Only the seed phase 0 is run. The ilfd bench judges lock at two phases, and the mmd bench does not repeat that.

tests/test_mmd.py checks the deck text: the seed is present and no kick, the buffer is driven by the two sources through the tank resistance and loaded by `vco_buf_load`, and exactly one CML2CMOS is placed, on vddc. `build/venv/bin/python -m pytest -q tests -x -q` passed.

## Results

Each run used the drawn ILFD and DAC (extracted) with the schematics of the other blocks, at the preset band and DAC code of its corner. The start time of the ILFD is read from the divider run's waveform as the time at which the differential output reaches 90 % of its final swing.

| corner | command | started (UTC) | band, VCO | DAC | ILFD start | input_ghz | ratio_errors | loop change after edge | ILFD swing | injection | delay (CML2CMOS + MMD) | mmd_max_input_ghz | cpu_s | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | `signoff sim --out /tmp/mmdfix/tt signoff/sarild.toml mmd --corner tt` | 2026-12-23 02:13:47 | 6, 3.2031 GHz, 1.015 V | 5 | 23.7 ns | 1.5960 | 0 | 2.525 to 3.803 ns | 0.694 V | 0.725 V | 165.3 + 171.2 = 336.5 ps | 2.50 | 450.3 | pass |
| ss_cold_low | `signoff sim --out /tmp/mmdfix/ss_cold_low crossings/crossings.toml mmd --corner ss_cold_low` | 2026-12-23 02:25:39 | 6, 3.1979 GHz, 1.158 V | 3 | 31.2 ns | 1.5959 | 0 | 2.525 to 3.803 ns | 0.345 V | 0.662 V | 229.0 + 221.0 = 450.0 ps | 1.80 | 1732.6 | pass |
| ff_hot_low | `signoff sim --out /tmp/mmdfix/ff_hot_low crossings/crossings.toml mmd --corner ff_hot_low` | 2026-12-23 02:13:56 | 6, 3.2003 GHz, 0.750 V | 4 | 57.5 ns | 1.5961 | 0 | 2.525 to 3.803 ns | 0.655 V | 0.680 V | 156.8 + 163.8 = 320.6 ps | 2.70 | 420.5 | pass |
| ss_passives_low | `signoff sim --out /tmp/mmdfix/ss_passives_low crossings/crossings.toml mmd --corner ss_passives_low` | 2026-12-23 02:13:47 | 9, 3.1762 GHz, 1.146 V | 1 | 18.0 ns | 1.5959 | 0 | 2.525 to 3.803 ns | 0.902 V | 0.926 V | 198.0 + 200.9 = 398.9 ps | 2.10 | 433.7 | pass |
| ff_passives_high | `signoff sim --out /tmp/mmdfix/ff_passives_high crossings/crossings.toml mmd --corner ff_passives_high` | 2026-12-23 02:25:39 | 4, 3.2034 GHz, 0.881 V | 4 | 45.3 ns | 1.5959 | 0 | 2.524 to 3.803 ns | 0.463 V | 0.582 V | 155.3 + 147.3 = 302.6 ps | 2.90 | 395.4 | pass |

VCO swings are differential peak. Every command was run from the repository root with build/venv/bin first on the path, under `nice -n 10`, with at most three runs at once, each single-threaded.

At ss_passives_low code 1 now locks in the prelude, and the divider input runs at 1.5959 GHz. The injection there reaches 0.926 V, the top of the buffer's range, against 0.25 V from the stand-in.

At ff_passives_high the ILFD now swings 0.463 V differential peak, against 0.158 V in the crossing run with the stand-in.

The ss_cold_low run took 29 minutes, against 532 CPU seconds with the stand-in and its 80 ns prelude. Most of the time goes to the prelude (748 s) and to the divider run (899 s), which simulates the prelude again. The run stays inside the 60 minutes that crossings/crossings.toml allows the mmd bench. The other four runs took about 7 minutes each.

The ilfd bench, the signoff corners ss_hot and ff_cold, and the loop and model benches were not run for this change.
