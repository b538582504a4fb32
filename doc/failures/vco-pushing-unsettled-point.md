# VCO pushing read at the unsettled lock voltage

The first pushing measurement ran the VCO at the calibrated vctrl from the band and sweep runs, with the varactor bias settled and the supply 30 mV either side of vdd. At tt it read -52.2 MHz/V at 0.7712 V, but both runs sat near 3.1787 GHz, 13 MHz under the 3.192 GHz that the same vctrl gives in the short runs. Those runs end before the varactor taps recover from the start, so they read the VCO fast. A scratch copy of the deck at 0.89 V (2026-12-22), where the settled VCO gives 3.192 GHz, read -73.8 MHz/V, so the first figure belonged to another point on the curve.

The bench now makes one settled run at the corner's vdd first, shifts the band's measured curve by the offset it finds, and runs the pair at the vctrl where the settled VCO gives the target. The pair must centre within 5 MHz of 3.192 GHz, or the bench fails. At tt the offset was -13.4 MHz and the pair centred 0.1 MHz from the target.
