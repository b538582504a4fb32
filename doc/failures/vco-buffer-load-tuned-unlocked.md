# VCO buffer: load tuned on an idle divider

The buffer's load coils were first sized at 15.5 nH in scratch runs of the ilfd bench's chain with the schematic ILFD, read 12 ns after a kick while the divider was not yet locked. There the output node resonated near 3.2 GHz and the gate saw 0.50 to 0.53 V from 3.10 to 3.30 GHz at tt. The ilfd bench at tt on the drawn ILFD then printed injection_amp_v = 0.555 at 3.192 GHz, and its probes at the lock edges showed the injection falling from 0.63 V at 3.075 GHz to 0.46 V at 3.325 GHz (fundamental of v(inj), `signoff sim signoff/sarild.toml ilfd --corner tt`, 2026-12-22). In the bench's own probe deck, locked, the gate saw 0.40 V at 3.30 GHz, under the 0.45 V that the injection must reach.

## Cause

The node's resonance was about 6 % lower in lock on the drawn ILFD than in the idle schematic runs. The extraction adds 13 fF from the gate to ground and 23 fF across XCI, both on the node that the coil resonates. How much of the shift comes from the locked divider itself was not separated.

## Fix

The coils were cut to 13.9 nH (9 turns at 185 um instead of 195 um), and every later sizing run used the bench's lock probe deck on the drawn ILFD, locked from the seed. At tt the gate then sees 0.58 to 0.61 V from 3.10 to 3.30 GHz with the tail of the mirror of 10, and the final tail is in doc/failures/vco-buffer-tail-spread.md.
