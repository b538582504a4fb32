# ILFD DAC layout: resistor implant spacing

The first placement put the 0p35 end resistors 0.81 um from the left ends of the longest 1p41 bars. Magic's full rules passed, but the kit's KLayout deck reported rpm.2 (rpm spacing of 0.84 um) twice beside RS15. Each generated resistor carries its own rpm implant beyond its poly, and implants of two separate devices must either merge or keep 0.84 um apart.

## Fix

The string and the whole selector tree were moved 0.5 um to the right, which leaves 1.31 um between the bars and widens the cell to 31.7 um. Both DRC decks are clean since.

A resistor placement is therefore checked with the KLayout deck before it is taken as final.
