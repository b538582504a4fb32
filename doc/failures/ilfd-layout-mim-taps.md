# ILFD layout: wires and taps too close to the MIM capacitors

The ILFD core places ten MIM capacitors (cap_mim_m3_1) between its tank devices and bias blocks, and three of the first routes around them failed Magic's full rules.

## Cause

- The wire from the switching pair drain (sa) to the bottom plate of XC1A ran 1.3 um from the MIM layer of XC2A. Metal3 of any other net must stay 1.34 um from a MIM (capm.11), and the bottom plate of XC2A is vss.
- The injection gate (ig) first dropped onto the bottom plate of XCI through a via2 under the MIM. No via2 may sit under a MIM or within 0.1 um of it (capm.8).
- The vtune tap was first stacked from metal5 onto the top plate of XCT. Magic refuses a via4 over the kit cell's own via3 array on the top plate, and reports it as a layer that overlaps between subcells.

## Fix

- The sa wire to XC1A runs 1.4 um from XC2A.
- The bottom plate of XCI is extended on metal3 past the MIM, and the via stack from the gate riser lands on that extension.
- The top plate of XCT is extended on metal4 below the capacitor, and the metal5 vtune wire is tapped there.
