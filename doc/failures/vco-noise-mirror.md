# VCO noise from its own reference mirror

The model bench gave jitter_ps of 1.887 ps at tt and 2.485 ps at ff_cold, 0.015 ps inside the specification's 2.5 ps and over the 1.8 ps stretch row. The VCO term was 1.584 ps (tt) and 2.136 ps (ff_cold).

## Cause

We copied the bench's VCO noise deck (.noise of the VCO at the 12 bias points of its cycle, ib from a 50 uA source) to a scratch folder, printed every device's contribution and weighted it with the bench's own impulse sensitivity and loop, device by device. The scratch sum reproduced the bench's 1.584 and 2.136 ps.

| Device | Role | VCO term at tt (ps) | at ff_cold (ps) |
|---|---|---|---|
| XMB0 | nfet diode on ib, w=2 l=1 | 1.32 (1.26 of it flicker) | 1.78 |
| XMB1 | x3.45 copy, w=6.9 l=1 | 0.71 | 0.97 |
| XMB2 | pfet diode, 172 uA | 0.27 | 0.33 |
| XMN1, XMN2 | cross-coupled nfets | 0.22, 0.10 | 0.31, 0.14 |
| XMT | tail | 0.05 | 0.06 |

The 50 uA reference reaches the 3.1 mA tail through two mirror stages, so the noise of the small l=1 nfets at the bottom of the chain reaches the tail with a gain of 63. Its flicker sits in the offsets around the loop bandwidth, where the loop no longer suppresses the VCO. The varactor feeds (XRF0, XRG0 to XRG3) gave under 0.01 ps each.

The bench's deck feeds ib from an ideal source, so it does not see the ib_vco reference of the bias block. With the bias block in place of that source, the bias block's own devices added about 0.85 ps at tt, mostly the reference's XMOV and XMPV (about 0.45 ps each) and its loop pair and diodes (about 0.2 ps each).

## Fix

- The nfet mirror is long (XMB0 16/8, XMB1 at l=8) with the former W/L, so XMB1 keeps its headroom at ss, 1.71 V and -40 C.
- The pfet diode runs at twice the current (about 380 uA, 88/0.5), and the tail copies it 9.1 times, so the noise of XMB1 and XMB2 reaches the tail with half the gain.
- The tail gate takes the diode through 4.3 kOhm and 48 pF of MIM returned to vdd (about 0.7 MHz), which cuts the reference's and the mirror's noise above that corner.
- A replica comparator shorts the filter resistor after power-up until the tail carries about 92 % of its current. Through the RC alone the tail gate needs about 2 us to come down from vdd.

The long mirror is accurate, where the former w=2 and w=6.9 pair gave 3.45 at ff_cold, 3.56 at tt and 3.74 at ss_hot. With the nominal x6.9 the tail fell 7 % at ss_hot, and the vco bench gave a drift of -28.84 MHz against a budget of 34.30 MHz and a Kvco flatness of 12.46 %. XMB1 is therefore x7.55, which restores the ss_hot swing (0.749 V) and flatness (10.50 %). At x7.25 the ff_cold drift (+23.86 MHz) left its budget (22.48 MHz).

## Attempts

VCO term at tt and ff_cold from the scratch deck (ib from the ideal source, as in the bench), with the bench's bias points and loop of the former netlist.

| Attempt | tt (ps) | ff_cold (ps) | Largest terms left |
|---|---|---|---|
| former mirror | 1.584 | 2.136 | XMB0, XMB1 |
| XMB0 and XMB1 at l=8, former W/L | 0.674 | | XMB0 thermal, XMB2 |
| same, pfet diode at twice the current | 0.619 | 0.804 | XMB0 thermal, XMN1 |
| same, XMB0 W/L of 0.5 | 0.488 | | XMB1 in triode at ss, 1.71 V, -40 C, not kept |
| RC on the tail gate, 18 pF and about 100 kOhm, l=4 mirror | 0.570 | | time constant near 2 us |
| l=8 mirror, doubled diode, RC on the tail gate, 60 pF and about 6 kOhm | 0.538 | 0.734 | filter resistor, XMB0 |
| same, RC between the XMB0 and XMB1 gates in its place | 0.503 | 0.679 | only ib charges the 60 pF, about 1.2 us |
| as built, before the ratio trim (48 pF, 4.3 kOhm, x6.9) | 0.579 | 0.781 | filter resistor, XMB0, XMN1 |

A resistor on a gate adds 4kTR, so a filter helps only where its resistor is small against the node's own impedance or where the corner lies well below the loop bandwidth. The long mirror took most of the noise. The filter is kept because it also cuts the bias block's reference noise, which the model bench does not see. With the bias block in the deck, at the bias points of the final run at tt, the VCO terms add to 1.85 ps with the former mirror, 0.95 ps with the long mirror alone and 0.82 ps as built.

Settling after a 1 us supply ramp with en high, bias block included, in scratch transients of the final netlist (tail gate within 1 mV of its final value, about 1 % of the tail current, counted from the end of the ramp):

| Corner | Tail gate settled |
|---|---|
| tt | 1.05 us |
| ss_hot | 1.67 us |
| ff_cold | 0.82 us |
| ss, 1.71 V, -40 C | 1.53 us |

The VCO started in each of these runs without a kick.

## Result

| Model bench figure (ps) | tt | ff_cold |
|---|---|---|
| jitter_vco_ps, before | 1.584 | 2.136 |
| jitter_vco_ps, after | 0.661 | 0.681 |
| jitter_ps, after | 1.248 | 1.476 |

The largest VCO terms left at tt are XMN1 (0.32 ps), XMB0 (0.30 ps) and the filter resistor (0.29 ps).
