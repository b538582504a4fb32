# Charge pump: 165 uA of gain from a 100 uA pump

The first pump measured 100 uA at DC but the bench found 165 uA of charge slope near zero offset. With the switches open, the cascode and source nodes collapse to the rails. When a switch closes, the gate capacitance of the wide output devices kicks the mirror gates (vbn, vbp and the cascode gates), which sit on about 10 kOhm. The current then stays high for several hundred picoseconds, longer than the 250 ps reset pulse.

A 1 pF MIM capacitor was placed on each of the four gate lines. The slope near zero offset fell to 111 uA and the gain at the operating offset to 105 uA. Current steering into a dummy branch held at the output voltage would remove the rest and is left for the next cut.
