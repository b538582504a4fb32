# Charge pump: static offset inside the MASH's phase swing

The first pump sank a constant 12.5 uA, which put the static phase offset at 866 ps at tt (752 ps at ss_hot). A bit-true MASH 1-1-1 at 0.96 moves the divider edge from -1244 to +1231 ps, so a share of the cycles crossed zero offset. In those cycles the dn side of the pump acts as well, the detector gain steps, and MASH noise folds into the loop band.

## Fix

The offset sink was widened to a quarter of the dn sink (w=4, 25 uA at tt). The pfdcp bench now gives a static offset of 2.07 ns at tt, 1.95 ns at ss_hot and 2.17 ns at ff_cold, so the smallest margin over the MASH's largest excursion is about 0.7 ns. The spur bench puts the reference spur at -57 dBc at tt with this sink.

The hold divider in the loop filter is trimmed against the same sink, and with the old trim the pump node sat 19 mV low in hold. The top resistor was shortened from 1.9 to 1.82 kOhm, which leaves the node 1.7 mV, 3.2 mV and 1.0 mV from vdd/2 at tt, ss_hot and ff_cold.

The later noise redesign of the pump (failure note "Charge pump: noise of its short mirrors over the jitter budget") steers the up and dn currents instead of switching them off. The switch charge that had shortened the offset is gone, so the same 25 uA sink now gives 2.43 ns at tt, 2.42 ns at ss_hot and 2.45 ns at ff_cold, and the hold error is 1.5, 3.2 and 0.5 mV.
