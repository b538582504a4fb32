# VCO buffer: tail current spread over the corners

With the tuned load in place, the buffer's tail was first a plain mirror of ib_buf, as it had been with the resistive load. The injection at the gate then spread by almost a factor of two over the corners, and at ss_hot the pair's drain rose more than 1.8 V above its source.

## Cause

ib_buf from the bias block is about 40 uA at ff_cold, 54 uA at tt and 68 uA at ss_hot, read from the buffer's supply current through mirrors of 15 and 16. A tuned load turns the tail current into injection amplitude almost in proportion, so the spread reaches the gate whole. At ss_hot the output then swings 0.87 V above a 1.71 V supply while the tail node sits at 0.54 V. A longer mirror (l=1 for both devices) changed the currents by under 2 %, so the spread is in ib_buf itself.

## Fix

Part of the tail is a res_high_po_1p41 resistor from the tail node to vss. The tail node follows the input common mode less the pair's Vgs, so it sits near 0.85 V at ff_cold and 0.59 V at ss_hot, and the resistor takes most current where ib_buf is lowest. The mirror was cut from 40 to 8. The input common mode was raised from 0.64 to 0.78 of vdd, so that the mirror has headroom and the tail node rises with the output's peak.

## Runs

Scratch runs on 2026-12-22 at 3.30 GHz, fundamental at the gate (xilfd.ig). The first two rows are the ilfd bench's chain with the schematic ILFD, 12 ns after a kick and not locked, with 15.5 nH coils. The last two are the bench's lock probe deck on the drawn ILFD at its calibrated code, locked from the 0.1 fC seed, with 13.9 nH coils.

| tail | ff_cold | ss_hot | pair drain to source, ss_hot |
|---|---|---|---|
| mirror of 16, not locked | 0.42 V, 0.67 mA | 0.72 V, 1.11 mA | 1.96 V |
| mirror of 8 and 2.2 kOhm, not locked | 0.46 V, 0.72 mA | 0.53 V, 0.82 mA | 1.66 V |
| mirror of 10 and 2.2 kOhm, locked | 0.53 V, 0.80 mA | 0.60 V, 0.95 mA | 1.85 V |
| mirror of 6 and 1.6 kOhm, locked | 0.50 V, 0.76 mA | 0.49 V, 0.78 mA | 1.64 V |

These runs used nominal resistors and capacitors at every corner. With signoff's own corner header the mirror of 6 gave too little at ss_hot, and the mirror of 8 now in the design gives 0.65 V at 1.00 mA at ff_cold and 0.48 V at 0.74 mA at ss_hot (doc/failures/vco-buffer-ss-hot-injection.md).
