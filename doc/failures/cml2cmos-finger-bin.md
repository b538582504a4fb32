# CML2CMOS: input pair with three fingers would not simulate

The first netlist drew the input pair as w=6 l=0.15 with nf=3, and ngspice stopped in the model check with "u0 at current temperature is not positive" on bin 16 of the nfet_01v8 model. The same device with nf=2 or without fingers, and other finger widths, were accepted.

## Cause

With nf=3 each finger is 2 um wide at l=0.15, which selects a bin whose temperature coefficient of mobility drives u0 negative in this model release.

## Fix

The pair is drawn with nf=2 (3 um fingers). Any new device at w/nf = 2 um and l = 0.15 um must be checked the same way at every corner temperature.
