# MMD: first-cell modulus path and the speed search

The first netlist buffered every TSPC node through two inverters and fed the first cell's mo flop through a static NAND of fo and mo2. Its modulus path, from an input edge through q1, the clock of cell 2, the mo2 flop and back to the first stage of the mo1 flop, was four inverters, a NAND and two flops long. The bench gave 307 ps from input to output at the typical corner, and its bisection put the highest working input near 2.2 GHz, a margin of only 1.4 over 1.6 GHz.

The mo1 flop now has a clocked NOR first stage on qb and mob2, and the output driver takes mob1 directly, which removes the NAND and two inverters. The delay fell to 166 ps at the typical corner and 216 ps at ss_hot.

## Pass and fail are not monotonic

A direct run of the new netlist at 2.8 GHz gave no output, while the bisection had passed 4.0, 4.6 and 4.9 GHz. At 2.8 GHz mo2 toggled with the right period but mo1 never rose, because mob2 settled after the edge where q1 is high. At higher input frequencies the path is longer than one input period and the two-cycle mo2 pulse is caught at the next high q1, so the count is right again. A bisection over such a window reports a figure the divider does not reach, so the bench now climbs from 1.6 GHz in 0.4 GHz steps, stops at the first failure and only then bisects.
