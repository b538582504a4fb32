# Bias: outputs 12% low in the project's simulator mode

The first bias cut was sized in plain ngspice and gave 49.8 uA an output. In the pfdcp bench the same netlist gave 44.1 uA, because the deck runner sets `ngbehavior=hsa`. In that mode a multi-finger device of the kit scales exactly with nf, while in plain mode the K = 4 device of the beta multiplier (w=8, nf=4) carried 4.48 times the unit current. The multiplier's current depends on that ratio, so the core fell from 10 uA to 8.9 uA.

The source resistor was shortened from 54.5 um to 51.1 um (about 12 kOhm), which gives 49.7 uA an output at tt in the bench. Every sizing run now uses the runner's own `.spiceinit`.
