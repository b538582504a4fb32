# VCO first cut did not start

The first cut had a 16 um nmos and 40 um pmos cross-coupled pair under an l=0.5 pmos tail. The kicked tank rang down at 4.5 to 5.7 GHz and drew 0.86 mA at every code.

Two faults added up:

- The pfet_01v8 threshold at l=0.5 is about 1.1 V, so the pmos diode needed 1.47 V at its 200 uA and the tail sat in triode with 0.1 V across it. The narrow pair then set the current from its own overdrive, and its transconductance stayed below the tank loss of a Q=10 coil.
- The bank had been sized for its code steps only, with no fixed capacitance, so the tank ran far above 3.2 GHz.

We moved the tail and its diode to l=0.15, widened the pair to 60 um (nmos) and 200 um (pmos), and added a fixed 1.2 pF MIM across the tank. The VCO now starts at every code at tt. The tail is still close to triode, so the current is 1.65 to 2.05 mA, set by the pair, against the 3 mA planned.
