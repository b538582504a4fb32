# Model: integrated jitter over its limit from the pump's noise

The model bench's jitter estimate (10 kHz to 50 MHz at 1.6 GHz, spreading off, N = 15.96) first
missed the specification's 2.5 ps at every corner, and the pump gave almost all of it.

| corner | total (ps) | pump | MASH | VCO | R1 and R3 | all others |
|---|---|---|---|---|---|---|
| tt | 4.16 | 3.96 | 1.00 | 0.79 | 0.13, 0.10 | under 0.05 each |
| ss_hot | 3.66 | 3.52 | 0.73 | 0.68 | 0.16, 0.13 | under 0.08 each |
| ff_cold | 4.53 | 4.24 | 1.31 | 0.90 | 0.10, 0.07 | under 0.04 each |

## Cause

The pump's noise was flicker of its short mirrors. Its output noise current, read with .noise at
vdd/2 at tt, was about 27 pA/rtHz at 100 kHz and 11 pA/rtHz at 1 MHz with both switches open, from
the 25.2 uA offset sink and its bias path, which never switch off. The loop passes this noise in band
as a time error of T_ref/Icp times the current, so 11 pA/rtHz alone was about 1.1 fs/rtHz at the
detector.

Weighted as the model weights them (the up source for its share of each cycle, the dn sink for the
reset pulse, the offset sink all the time), three l=0.5 nfets carried 82 to 92% of the noise power:
the copy of the reference into the pmos side (XNSM), the nmos reference diode (XNSR) and the offset
sink (XNSO). Raising the sink to 25.2 uA had cleared the MASH excursions from zero, but it also made
the sink the largest noise source that is always on.

## Fix

The pump was redesigned, as the note "Charge pump: noise of its short mirrors over the jitter
budget" describes:

- every mirror device is long at its former W/L (nfets at l=4, pfets at l=2)
- every mirror device has 0.1 V of res_high_po degeneration
- XPSU, XNSD and XNSO take their gates through 100 kOhm and 50 pF (32 kHz), which cuts the noise of
  the reference chain and of the bias block inside the loop band
- the up source and the dn sink are steered instead of switched, so their degenerated source nodes
  never move and the detector gain equals the DC current

The model bench needed no change for this, since its pump deck already measures the pump on the bias
block as built.

## Results

Model bench, schematic, `signoff sim signoff/sarild.toml model --corner X`, with the redesigned pump
and every other block fed from the bias block.

| corner | total (ps) | pump | MASH | VCO | R1 and R3 | icp up / dn (uA) | offset (uA) |
|---|---|---|---|---|---|---|---|
| tt | 1.420 | 0.502 | 0.932 | 0.932 | 0.124, 0.096 | 99.74 / 100.06 | 25.04 |
| ss_hot | 1.285 | 0.597 | 0.762 | 0.813 | 0.166, 0.133 | 79.11 / 79.36 | 19.86 |
| ff_cold | 1.815 | 0.467 | 1.437 | 0.996 | 0.101, 0.077 | 125.47 / 125.73 | 31.46 |

The pump now sits at its 0.5 ps allocation. The 2.5 ps row is met at every corner. The 1.8 ps
stretch is met at tt and ss_hot and missed at ff_cold (1.815 ps), where the MASH
term (1.44 ps) and the VCO term (1.00 ps) lead, as "Model: VCO noise and bank without the bias
block" describes.
