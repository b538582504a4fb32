# Replica current shifts and compresses vtune

The injection gate is biased from an NMOS replica whose source sits on vtune. Its 40 uA comes from a PMOS copy of the core's bias and is taken back out of vtune by an NMOS sink. The two currents do not match at the ends of the DAC range, and the DAC's output resistance turns the difference into an offset on vtune.

With the first cut (sink mirrored straight from the 50 uA reference, source from the PMOS diode) code 0 sat at 0.64 V instead of 0.72 V at tt, and code 15 at 0.14 V instead of 0 V. The DAC range shrank by a third and the free-running map with it.

## Cause

- At code 0 the replica gate sits at about vtune + 0.95 V, 1.58 V at tt, so its PMOS source has only about 0.2 V and delivers 29 uA against 35 uA in the sink.
- At code 15 vtune is near 0 V and the sink enters triode, so it takes 18 uA against 36 uA from the source.
- The DAC sees the difference through its string, its transmission-gate tree and, in the first cut, a 5 kOhm filter resistor.

## Fix and what is left

The sink is fed from an identical PMOS copy through an NMOS diode, and the DAC drives vtune without a filter resistor. The 2.6 pF bypass in the ILFD filters vtune instead. The replica current is now about 20 uA (PMOS copies of 1.75 um by 0.5 um), half of the first cut, so the same relative mismatch moves vtune half as far.

The offset is still there at the top codes, where the replica gate needs vtune + 0.85 V and its PMOS source runs out of headroom. At tt code 0 sits at 0.753 V against its 0.88 V tap, and code 15 at 0.419 V against 0.42 V (ilfd bench, schematic). The top steps are therefore the smallest (8.3 MHz between codes 0 and 1 at tt). Those codes sit past the useful range at tt, so the loss falls on the ss_hot and ff_cold ends of the map.

## Effect on calibration

The small steps break the calibration at ss_hot. The ilfd bench (schematic, driven through the VCO buffer at the VCO's own swing) read the free-running map at 1.508 to 1.602 GHz there, with steps of 2.1 to 4 MHz between codes 0 and 9. At 3.162 GHz codes 0 to 2 counted 241, 242 and 242 while unlocked, so the window search took them as a window and ended at code 1, which does not lock. At tt the steps were 2.9 to 14 MHz and the window at 3.192 GHz spanned codes 4 to 9.
