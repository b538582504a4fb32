# VCO buffer: injection under its aim at ss_hot

With a tail of a mirror of 6 and 1.6 kOhm, the ilfd bench at ss_hot met both lock rows (3.0886 to 3.3250 GHz from the 0.1 fC seed) but printed buf_current_ma = 0.637 and injection_amp_v = 0.532 (`signoff sim signoff/sarild.toml ilfd --corner ss_hot`, 2026-12-22). In the bench's lock probe deck, locked at code 5, the gate saw 0.446, 0.449 and 0.413 V at 3.10, 3.20 and 3.30 GHz, under the 0.45 V aim.

## Cause

The tail had been sized in scratch decks that loaded the kit's process corner with nominal resistors and capacitors. Signoff's ss_hot also takes the high resistors and capacitors, and there the VCO swings 0.75 V differential peak instead of 0.87 V. With the smaller input the pair's common source sits lower, and the higher resistor takes less current, so the buffer drew 0.64 mA where the scratch decks gave 0.78 mA. At ff_cold the same effects run the other way (1.19 V of VCO swing, low resistors), and the buffer drew 0.90 mA.

## Fix

Every later sizing run used signoff's own corner header (process, resistors, capacitors, temperature and supply) with the bench's lock probe deck. The mirror was raised from 6 to 8, which brings ss_hot above the aim. At ff_cold the pair's drain then rises 1.82 V above its source while that device is off. The figures are in doc/failures/vco-buffer-rc-load.md. The ilfd bench has not yet been run on this tail, because at the time the drawn ILFD's extraction no longer matched its schematic (varactors of 320 um against 280 um) and signoff refused the runs.
