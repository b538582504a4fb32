# Model: ILFD lock range read from an upward sweep

The model bench measures the ILFD's free-running map and the preset DAC code's lock range, and builds
the calibration plant from them. At ss_hot it stopped with "DAC code 6 locks nowhere from 2.850 to
3.550 GHz" after 177 CPU-seconds, while the ilfd bench locks the same code from at least 3.075 to
3.312 GHz there. At tt it read the preset code's range as 3.238 to 3.546 GHz, where the ilfd bench
locks it from at least 3.075 to 3.325 GHz.

## Cause

The bench's ILFD deck differed from the ilfd bench in everything that sets lock.

- The VCO buffer was driven from an ideal 0.9 V common mode through 50 Ohm. The VCO's tank sits at
  0.48 to 0.54 V and presents about 120 Ohm (half the tank's parallel resistance) at 3.192 GHz.
- The buffer, the ILFD and the CML2CMOS took ideal 50 uA sources, so the ILFD tail did not track the
  corner as the bias block makes it do.
- One sweep ran upward from 2.85 GHz at 2.8 MHz/ns, so each code had to pull in while the input
  moved. Codes near a loop gain of 1 need 40 to 60 ns to pull in at ss_hot, so that sweep never saw
  lock, and at tt it saw lock only from 3.238 GHz.
- Lock was read on the ILFD's own output, with a slip limit of its own, not at the CML2CMOS output.

The free-running map was off for the same reasons. At tt code 0 did not oscillate (1.537 GHz in the
ilfd bench), and at ss_hot codes 0 to 4 did not, against codes 0 and 1 in the ilfd bench.

## Fix

- The ILFD decks are built from the ilfd bench's own parts: the buffer driven at the swing and
  common mode that the VCO gives at the preset band in the same run, through half the tank's parallel
  resistance, the bias block, the vtune hold, and the CML2CMOS with its loads.
- The free-running map is the ilfd bench's, 30 ns a code with the swing checked.
- The preset code is judged at the rows' limits (3.10 and 3.30 GHz) as the ilfd bench judges its
  lock probes: 60 ns of settling, then 50 output cycles at the CML2CMOS output, which must be
  exactly half the input with under 1 degree of drift and swing rail to rail.
- The plant's ranges come from codes counted at 3.192 GHz as the calibration reads them (see "Model:
  calibration plant with narrow ILFD windows").
- No sweep is used. A first version of this fix swept outward from lock at 3.192 GHz at the ilfd
  bench's 1.5 MHz/ns, and at tt it held DAC code 5 down to 3.019 GHz (202 MHz below twice its free
  run), while code 11, 201 MHz above 3.192 GHz, did not count locked there. A sweep that starts
  locked measures the hold-in range, which the calibration never uses, and the two sweeps cost about
  60 CPU-seconds a corner.
- A count that only asks for 15 ns of settling is not a lock judgement. At ss_hot DAC code 6 did not
  count locked at 3.10 GHz after 15 ns (0.26 V at the output), while codes up to 12 counted locked
  89 MHz below twice their free run at 3.192 GHz.

The printed ilfd_lock_low_ghz and ilfd_lock_high_ghz are now the preset code's range in the plant,
and ilfd_row_low_locked and ilfd_row_high_locked gave the judgement at the rows' limits. Those two
runs were later taken out of the model bench to save CPU time, because no row reads them and the
ilfd bench judges both rows with its own probes.

## Results

Model bench, schematic, `signoff sim signoff/sarild.toml model --corner X`, against the ilfd bench's
last runs (schematic).

| corner | free-running map (GHz) | model bench, preset code's range in the plant (GHz) | locked at 3.10 and 3.30 GHz | ilfd bench, calibrated code's edges (GHz) |
|---|---|---|---|---|
| tt | 1.537 to 1.750, every code | 3.047 to 3.327 | yes, yes | at least 3.075 to 3.325 |
| ss_hot | 1.531 to 1.671, codes 0 and 1 dead | 3.076 to 3.295 | yes, yes | at least 3.075 to 3.312 |
| ff_cold | 1.543 to 1.839, every code | 3.027 to 3.303 | yes, yes | at least 3.075 to 3.325 |

The maps agree with the ilfd bench's to 0.1 MHz at every corner.

The whole bench takes 303, 339 and 377 CPU-seconds at tt, ss_hot and ff_cold, over the 5 minutes a
corner that it aims at in the two outer corners. At ff_cold the ILFD's free-running map takes about
104 s, the impulse sensitivity 75 s, the VCO runs 59 s, the counts 56 s and the two lock probes at
the rows' limits 49 s.
