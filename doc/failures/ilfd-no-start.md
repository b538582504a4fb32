# ILFD first cut did not start

The first ILFD netlist had 60 um Colpitts and switching devices, an 8 um injection device and 200 um varactors of 0.5 um length. It oscillated only at vtune = 0 and died at 0.6 V and above.

Two causes were found with a small-signal admittance run of the core at 1.6 GHz:

- The Colpitts gates sit at vss, so the source nodes (sa, sb) stood at 1.03 V and left the switching pair (M3, M4) in triode. The core gave only -1.9 mS per side against 2 mS of coil loss.
- The injection device is in series with the varactors. With 8 um it added about 140 ohm to that branch, and the long varactor channel added more near threshold, so the tank Q collapsed once vtune inverted the varactors.

We widened M1 and M2 to 200 um with each body tied to its own source, widened M3 and M4 to 120 um, and used 40 um for the injection device and 0.3 um varactors. The core now gives about -3.5 mS per side and starts over the whole DAC range.
