# VCO dead in the cold, fed from the bias block

Once the vco bench took its reference from the bias block, the drift run at -40 C gave no oscillation at tt (core current 0.22 mA), and every run at ss, 1.71 V and -40 C drew 60 uA. The core itself starts there when it is fed from a 50 uA source (2.7 mA, 0.76 V of differential swing at code 15).

## Cause

The bias block had a second operating point in the cold. Its start-up device bridged vbp to vbn while the kick node was high. With the bridge on, the pfet diode (XM3) and the nfet diodes (XM1, and XM2 with its drain now tied near its gate) sit in series across the supply, so the beta multiplier no longer has its own loop gain. At -40 C the two thresholds nearly fill the supply, and this stack settles near threshold with vbn and vbp together at about 0.635 V and about 3 uA in every mirror. The sense device (XMSD, gate on vbn) is then under its threshold and loses to the weak pull-up, so the kick stays on.

A scratch deck of the bias block alone (a 1 us supply ramp, then .op without a guess) showed it at tt, ss and ff at -40 C and 1.8 V, and at ss, 1.71 V, -40 C. The ramp ended with the kick at 1.5 to 1.7 V and 0.9 to 4.5 uA on the outputs, and the .op at ff, 1.8 V, -40 C found the same state (5.7 uA). At 27 C and 125 C both landed in the working state. The vco bench worked around it with a .nodeset on the bias nodes, which failed where the operating point needs source stepping (ss, 1.71 V, -40 C), so the ss_hot run lost its drift figures.

## Fix

The start-up device (XMSI) now pulls vbp to ground instead of bridging it to vbn. While it is on, the pfet mirrors carry far more than the sense device needs, so XMSD turns on and releases the kick. The only state left with the kick on would need the multiplier to carry less than its K = 4 input device allows, so there is none. The bias block has no other change in its core, and the vco bench no longer sets a .nodeset.

We checked the block with the same scratch deck at tt, ss and ff, at -40, 27 and 125 C and 1.8 V, and at the crossings (ss at 1.71 V and -40 C, ff at 1.71 V and 125 C, ff at 1.71 V and -40 C, ff and ss at 1.89 V and -40 C, tt at 1.71 V and -40 C, and tt at 1.89 V and 125 C). Each point was run as a .op with no guess, a .op started from the old state (a .nodeset at kick 1.6 V and vbn and vbp at 0.635 V), supply ramps of 10 ns, 1 us and 100 us, en rising 2 us after the supply, and en pulsed low for 1 us. All 119 runs ended in the working state with the kick under 9 mV, and every ramp matched the .op within 0.1 uA.

| Point | ib_buf, ib_ilfd, ib_cml (uA) | ib_cp (uA) | ib_vco (uA) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 49.8 | 50.1 | 50.0 |
| tt, 1.8 V, -40 C | 38.9 | 51.6 | 57.8 |
| tt, 1.8 V, 125 C | 64.1 | 47.3 | 38.9 |
| ss, 1.71 V, -40 C | 40.7 | 49.2 | 60.1 |
| ss, 1.71 V, 125 C | 67.1 | 45.0 | 40.3 |
| ff, 1.71 V, 125 C | 58.5 | 44.5 | 37.1 |
| ff, 1.89 V, -40 C | 37.0 | 53.9 | 56.0 |

ib_vco now comes from its own reference, which falls with temperature (see the note on the complementary drift).
