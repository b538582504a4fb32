# Loop: VCO still drifting when the loop is released

In the held transistor run at tt (band 7, vctrl 0.838 V) the VCO fell from 3.1930 GHz at 5 ns to
3.1898 GHz at 75 ns and was still falling by about 0.3 MHz every 10 ns at release. The varactor
gate feeds and the offset divider taps of the VCO settle that slowly after the start (vg1p rose
from 1.520 V to 1.562 V and tap3 from 1.133 V to 1.160 V over the same time). The held divider
phase therefore curves, and a straight held slope taken before release overstated the loop's
shortfall against the model by about 70 ps over the ten cycles (15% of the step).

Fix in the bench: the held run goes on past the last released cycle, and each released divider edge
is compared with the same ILFD edge of the held run, so the VCO's own drift drops out of the slope
check and of the model comparison. The slow settling itself belongs to the VCO and is left to its
design.
