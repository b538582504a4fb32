# ILFD tank halves cannot reach their model on met5

Each 6.76 nH half of the ILFD's tank coil is modelled with Q = 10 at 1.6 GHz (6.8 Ohm in series) and the default 30 fF and 300 Ohm to the substrate at each end. Sized as octagonal met5 spirals by sarild/coil.py, the best half with 15 um lines (5 turns, 2 um spacing, 305 um across) reaches Q = 7.5 at 1.6 GHz and carries about 200 fF a side to the substrate and 77 fF across its winding.

## Cause

The default shunt of the pi model was never tied to an area. A 6.76 nH spiral with the loss of Q = 10 needs lines wider than 15 um on met5 alone, and its oxide capacitance grows with the line's area.

## Fix

Not made. The tank halves keep their model in spice/sarild.spice, because the extra capacitance lowers the ILFD's free-running map and its start-up gain, and the core would need to be recentred. Lines of met4 and met5 in parallel lower the loss at the cost of more capacitance, and a centre-tapped coil gains inductance from the coupling of its halves, so that fewer turns are needed. Either must be sized and simulated before the ILFD map is trusted.
