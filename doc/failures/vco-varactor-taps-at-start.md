# VCO: the varactor taps take 400 ns to recover from the start

## What failed

The loop bench's held runs drifted because the VCO's frequency kept falling long after its start,
and a probe run of 225 ns at every corner was added to read the frequency where the ten cycles
would fall. A run of the vco bench's deck at tt (band 6, vctrl 0.836 V through 100 Ohm, 450 ns, by
hand, 2026-12-22) read:

| Time after start (ns) | 5 | 20 | 59 | 100 | 200 | 300 | 449 |
|---|---|---|---|---|---|---|---|
| frequency (GHz) | 3.2009 | 3.2043 | 3.2009 | 3.1993 | 3.1968 | 3.1955 | 3.1946 |
| tap3 (V) | 1.104 | 1.065 | 1.104 | 1.130 | 1.160 | 1.170 | 1.174 |
| tap0 (V) | 1.791 | 1.750 | 1.735 | 1.741 | 1.755 | 1.766 | 1.778 |

The tail gate moved by 0.4 mV over the run and vctrl by 1 mV.

## Cause

The taps hold no dc current in the settled state, so there each gate averages its own tap. While
the swing builds, the varactor's capacitance changes with it, the charge on each gate node stays
put, and the gate average moves. The 20 kOhm feeds then return the gates to their taps, and the
charge that they pass pulls the taps themselves: tap3 fell up to 110 mV below its divider value and
tap0 up to 65 mV below vdd. Tap3 recovers through the diode divider and tap0 through 60 kOhm and 3 pF, both
over some hundreds of nanoseconds. The design is not at fault in use, where the VCO runs for
microseconds before the loop is closed, but every bench that reads the frequency within the first
few hundred nanoseconds reads a VCO that is still settling.

## Fix

The loop bench's whole-chip decks and the vco bench's step deck settle the varactor bias while the
swing builds, for the first 5 ns (benches/vco.py, settled_start). Each tap is held on 1 nF through
a switch. Each gate's average, taken through 0.5 ns, is servoed to its own tap by a current of
1 mS times the difference, and in the whole-chip decks the average of vctrl is servoed to the pump
node in the same way. The servoes feed no current once they are off and draw none from the tank's
swing.

A first form shunted each gate feed with a 1 kOhm switch and shorted vctrl to the pump node. The
shunts loaded the tank through the 0.8 pF coupling capacitors (62 Ohm at 3.2 GHz), so the swing rose
from 0.83 to 1.0 V when they opened, and that step pushed vctrl 18 mV up behind the filter's
10 kOhm. The loop bench at tt then started its held run at 0.8469 V from tuning runs read at 9 to
14 ns, and the held VCO settled 2.4 MHz low by 75 ns, a held slope of 7.6 ps a cycle against the
5 ps bound. With the servoes, a whole-chip tuning deck at tt (0.8477 V, by hand, 2026-12-22) read
3.19025 GHz at 6 to 10 ns, 3.19049 GHz at 14 to 18 ns and 3.19040 GHz at 54 to 58 ns, with vctrl
within 1.5 mV of the pump node from 10 ns on.

The loop bench now reads its three tuning points in one transient of the whole chip, 14 ns each,
with the varactor bias settled again after each step of the forced pump node and the frequency read
over the last 5 ns of each. The first 14 ns of the held deck itself at the fitted vctrl then give
the start voltage, because at tt the tuning deck, with its pump node forced and its detector
running, ran 0.7 MHz faster than the held deck at the same vctrl. The probe run is gone.

The benches check that the vco subcircuit still holds the tap and gate nodes, because an element on
a missing node would hang on a new, empty node without any error from ngspice.

The vco bench's own tuning points are still read from 3.5 to 7.5 ns without these elements, so its
figures carry the start drift.
