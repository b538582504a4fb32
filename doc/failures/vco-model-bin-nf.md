# nfet_01v8 with l=1 and narrow fingers fails to load

An nfet_01v8 with w=6 l=1 nf=3 (2 um fingers) stops ngspice with "Fatal: Vsat at current temperature = -3228.88 is not positive". The same device as w=6 l=1 nf=1, or w=30 l=1 nf=6 (5 um fingers), loads and simulates. The bin selected by 2 um fingers at l=1 is broken at tt, like the 2 um, l=0.15 bin met in the CML2CMOS.

The VCO mirror device is drawn as one 6 um finger. Blocks that need 2 um fingers at l=1 should use nf=1 and repeat the device.
