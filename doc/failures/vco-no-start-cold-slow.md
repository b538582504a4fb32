# VCO did not start at 1.71 V and -40 C

The drift measurement runs the code nearest 3.2 GHz at vctrl = vdd/2 at -40 C and at 125 C, at the corner's own process and supply. With the complementary core, the VCO at ss and 1.71 V (code 3, vctrl 0.855 V) did not start at -40 C. The core drew 0.50 mA and the differential swing after 16.5 ns was 2 mV, against 2.58 mA and a steady 3.216 GHz at 125 C. At tt, 1.71 V and -40 C it did not start either (0.74 mA). At ss, 1.80 V and -40 C it ran with 1.08 mA. This is the calibration point of the review's drift case.

At dc the cross-coupled nfets and pfets are diode-connected in series, so the core current is whatever |Vgs_p| + Vgs_n allows within vdd less the tail drop. Both thresholds rise in the cold and the stack runs out of supply. The tail was already close to triode at tt and had no control. Neither of two quick changes helped at ss, 1.71 V and -40 C:

| Variant | Core current | Swing after 16.5 ns |
|---|---|---|
| As drawn | 0.50 mA | 0.002 V |
| Tail gate tied to vss | 0.59 mA | 0.011 V |
| Both pairs twice as wide | 0.80 mA | 0.13 V, not steady |

The core is now an nfet-only cross-coupled pair (120 um each) fed from two pfet current sources (x10 of the 150 uA diode each). Its stack is one Vgs_n plus the pfet saturation voltage, and the current follows ib. At ss, 1.71 V and -40 C it starts with 3.05 mA and 0.45 V of swing. The pair loses the transconductance of the pfets, so it draws 3.8 to 4.9 mA over the corners against 1.1 to 2.6 mA before.

Taking out the pfet pair raised the bank by about 9% at ff_cold and lowered it by 2% at ss_hot, mostly because the mim corner is no longer offset by the old core's swing-dependent capacitance. The bank capacitors were made 1.3 times larger and the fixed capacitor was trimmed to recentre, so both range rows hold at every corner.

The complementary core came back later under one pfet tail (20 times a 150 uA diode, l=0.5), with the pfet bodies on the tail node so the stack carries no body effect. At ss and -40 C a wide nfet needs 0.80 to 0.85 V and a wide pfet 1.0 to 1.06 V at 1.5 mA, so 3 mA cannot fit in 1.71 V. The pair is instead made wide enough to start on the current that does fit. With 400 um nfets and 200 um pfets and the tail in triode, the core fed from a 50 uA source draws 2.7 mA at ss, 1.71 V and -40 C and swings 0.8 V differential.
