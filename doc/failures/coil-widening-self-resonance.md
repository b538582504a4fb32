# Widening coils of Q = 10 resonate below 3.2 GHz

The 20 nH widening coils were modelled with Q = 10 at 1.6 GHz (20 Ohm in series) and 60 fF to the substrate at each end, with no winding capacitance. Sized as octagonal met5 spirals by sarild/coil.py, a coil of 20 Ohm needs lines about 15 um wide. Such a coil carries about 400 fF a side to the substrate and 110 fF across its winding, and it resonates by itself near 1.6 GHz, so it would be a capacitor at the 3.2 GHz where it must resonate the injection device's drain and source.

## Cause

The loss of a 20 nH spiral falls with line width only as fast as its area grows. On met5 the oxide capacitance (6.32 aF/um2 and the fringe of the outer and inner edges) rises with the same area, and Q = 10 at 3.2 GHz already needs 6 um lines, whose self-resonance is 3.0 GHz.

## Fix

We take 4 um lines (10 turns, 1.6 um spacing, 210 um across), which keep the self-resonance at 3.89 GHz, 22 % above 3.2 GHz. The coil then has Q = 7.6 at 3.2 GHz (52.9 Ohm), 85 fF and 194 Ohm a side to the substrate and 11 fF across its winding. spice/sarild.spice carries these values, and tests/test_coil.py fails when the instances differ from the geometry's model by more than 3 %.
