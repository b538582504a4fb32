# Model: VCO noise and bank without the bias block

The model bench fed the VCO's ib (and the buffer's, the CML2CMOS's and the ILFD's) from ideal 50 uA
sources. The jitter estimate therefore never saw the noise of the bias block's ib_vco reference, and
the VCO ran on a current it does not get at the corners, because ib_vco falls with temperature on
purpose (about 58, 50 and 39 uA at -40, 27 and 125 C).

## Cause

The VCO noise deck (.noise at the cycle's bias points) had only the VCO on an ideal current, so its
tail saw a noiseless reference. In a scratch run at tt with the bias block in place the VCO term rose
from 0.66 to 0.82 ps, 0.58 ps of it from the bias reference. The transient decks (bank, Kvco and
impulse sensitivity) used the same ideal source, so at ss_hot and ff_cold the bank, the swing and the
gain came from a tail current that is 20% off.

## Fix

Every deck of the bench takes its references from the bias block as built, with a diode load on each
output that no block of the deck uses: the VCO bank and gain, the impulse sensitivity, the VCO noise,
the loaded filter, the edge noise and the divider. The ILFD decks use the ilfd bench's supplies, which
hold the bias block too.

The bias block costs about half as much again in every VCO transient. To stay near 5 CPU-minutes a
corner the VCO runs are 12 ns long (frequency read over the last 6 ns) and the impulse sensitivity
uses 20 kicks instead of 30, and the divider run is 40 ns instead of 50.

## Results

Model bench, schematic, `signoff sim signoff/sarild.toml model --corner X`.

| corner | VCO term before (ps) | VCO term now (ps) | jitter now (ps) | bandwidth now (MHz) | Kvco at the operating point (MHz/V) |
|---|---|---|---|---|---|
| tt | 0.66 | 0.932 | 1.420 | 0.951 | 108.2 |
| ss_hot | no value | 0.813 | 1.285 | 0.934 | 114.9 |
| ff_cold | 0.68 | 0.996 | 1.815 | 1.081 | 114.7 |

The jitter row (2.5 ps) is met at every corner. The 1.8 ps stretch is now missed at ff_cold.
There the VCO runs on the bias block's larger cold current, its gain at the operating point (0.90 V)
is 114.7 MHz/V, the bandwidth rises from 0.940 to 1.081 MHz and the MASH term from 1.22 to 1.44 ps,
while the VCO term goes from 0.68 to 1.00 ps.
