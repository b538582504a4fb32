# Logic: Icarus time reversals with transistor blocks in the loop

With the transistor PFD, CP, LPF and bias in the behavioural loop, ngspice printed "time reversal in Icarus Shim VPI" errors, 139 of them in 16 us, all within about 300 ps after a reference edge. With the behavioural stand-ins there were none. The transistor PFD switches there, so ngspice rejects a time step after d_cosim has already been evaluated at its end, and Icarus can not go back. The shim carries on with its time ahead of the analog time by the rejected part of the step, which was 10.2 ps at most.

Raising itl4 to 100, and tightening reltol and chgtol as well, still left 16 and 28 reversals in the first 0.5 us, so the solver options are not a fix.

The loop bench now accepts these reversals when every one is under 20 ps, and prints their count and largest size. It still fails on any other error. A VCO edge counted twice, or one lost, would show as a divider word that departs from sarild/mash.py or as a step of one VCO period in the corrected phase error, and both are checked. The transistor loop deck will meet the same errors, and sarild/spice.py currently fails any run that prints them.
