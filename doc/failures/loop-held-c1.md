# Loop: C1 left at vdd/2 in the held transistor run

The transistor runs hold the loop through the chip's hold pin, and the bench held the pump node at
its preset through a switch. The filter's own hold also ties C1's top plate to its vdd/2 divider,
so C1 sat at vdd/2 while the pump node sat at the preset (0.85 V against 0.90 V at tt). After
release C1 pulled the pump node towards vdd/2 through R1, which moves vctrl upwards by itself, in the
same sense as the correction that the ten cycles look for. This was found by reading the deck and
was not measured on its own.

Fix: a second preset switch holds C1's top plate at the preset too, and both open at release.
