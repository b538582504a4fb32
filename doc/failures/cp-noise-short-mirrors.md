# Charge pump: noise of its short mirrors over the jitter budget

The model bench's jitter estimate missed the specification's 2.5 ps at every corner (4.16, 3.66 and 4.53 ps at tt, ss_hot and ff_cold). The pump gave 3.96, 3.52 and 4.24 ps of it, against the 0.5 ps that the budget allows the detector and pump together.

## Cause

We ran the model bench's pump deck (.noise of the pump on the bias block, idle, up and dn) in a scratch deck, printed every device's contribution and weighted it as the model does. The up source counts for its share of each cycle (lock point plus reset pulse, 27%), the dn sink for the reset pulse, and the offset sink all the time. Three short nfets carried 82 to 92% of the noise power, depending on the corner, mostly as flicker.

| device | role | pump jitter at tt (ps) | share of power |
|---|---|---|---|
| XNSM | copy of the reference into the pmos side, l=0.5 | 2.42 | 37% |
| XNSR | nmos reference diode, l=0.5 | 2.26 | 32% |
| XNSO | offset sink, l=0.5 | 1.73 | 19% |
| XMPC, XMOP, XMA1, XMA2 and the divider in the bias | the ib_cp branch | 1.0 together | 6% |

The up current passes four mirror stages (XMOP in the bias, XNSR, XNSM, XPSR) before it reaches XPSU, and each stage's noise reaches the output at the final ratio of 2. The offset sink and its reference add theirs at every instant.

Long devices alone brought the pump to 1.6 ps at tt. What was left was mostly channel thermal noise of the same reference chain, which only a filter removes.

## Fix

- Every mirror device is long at its former W/L: nfets at l=4, pfets at l=2. The long nfets have a lower threshold than the l=0.5 ones, so XRBN grew from 4 to 5.6 kOhm to keep the sinks in saturation.
- Every mirror device has 0.1 V of res_high_po degeneration, made of 2 kOhm units in parallel or in series so that the ratios hold.
- XPSU, XNSD and XNSO take their gates through 100 kOhm and 50 pF of MIM (32 kHz). The noise of the reference chain and of the bias block is cut inside the loop band, and the filter's own kT/C is what remains.
- The up source and the dn sink are steered (XPSB to vss, XNSB to vdd) instead of being switched off.

The steering was needed because of the larger devices. With the old switch-at-drain pump, the source node of XPSU or XNSD (about 2 pF of gate-source capacitance on 1 kOhm of degeneration) had to recover its 0.1 V each time a switch closed, so the pump delivered extra charge for about 2 ns. The pfdcp bench then gave a static phase offset of 605 ps and a detector gain of 256 uA at tt. With steering both sources conduct all the time, their nodes never move, and the detector gain equals the DC current. The cost is 200 uA more from vdd, because the up and dn currents now flow all the time.

The gate filters settle in about 40 us after enable (pump current within 0.5%, 0.05% at 50 us, in a scratch transient from power-up at tt), which is before hold is released after calibration. The hold divider was not trimmed again, because the offset sink still draws 25.0 uA at tt.

## Attempts

Pump term of the model's jitter, computed from the bench's pump deck in a scratch run with the loop of the last complete model run at ss_hot, and at tt with a loop that reproduces the bench's former 3.96 ps (schematic).

| attempt | tt (ps) | ss_hot (ps) | what was left |
|---|---|---|---|
| former pump | 3.96 | 3.52 | flicker of XNSM, XNSR, XNSO |
| long mirror devices | 1.62 | 1.82 | thermal noise of the reference chain and the bias |
| plus the 50 pF gate filters | 0.89 | 0.95 | XNSO's own noise, the filters' kT/C |
| plus degeneration | 0.50 | 0.57 | pfdcp: 605 ps of offset, 256 uA of gain |
| plus steering (the design) | 0.51 | 0.59 | XNSO, XRFP, the degeneration resistors |

A 100 pF filter on the pmos line brings the pump term to 0.46, 0.54 and 0.42 ps, for 25000 um2 more of MIM.

## Results

Schematic, from `signoff sim signoff/sarild.toml pfdcp --corner X` and `signoff sim signoff/sarild.toml model --corner X`.

| pfdcp | tt | ss_hot | ff_cold |
|---|---|---|---|
| up and dn current (uA) | 99.74, 100.06 | 79.11, 79.36 | 125.47, 125.73 |
| worst mismatch over 0.45 V to vdd - 0.45 V (%) | 0.97 | 1.12 | 0.81 |
| offset current (uA) | 25.04 | 19.86 | 31.46 |
| static phase offset (ps) | 2432 | 2417 | 2450 |
| detector and pump gain (uA) | 99.74 | 79.11 | 125.46 |
| pump node error in hold (mV) | 1.48 | 3.15 | 0.47 |

| model | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter (ps) | 1.887 | no value | 2.485 |
| pump term (ps) | 0.496 | 0.59 (scratch) | 0.453 |
| MASH term (ps) | 0.884 | | 1.179 |
| VCO term (ps) | 1.584 | | 2.136 |
| bandwidth (MHz), phase margin (deg) | 0.911, 58.2 | | 0.912, 62.1 |

The jitter row is met at tt and ff_cold. The model bench at ss_hot stops at the ILFD sweep (DAC code 5 locks nowhere) before it reaches the jitter, so the ss_hot pump figure is the scratch estimate above. The 1.8 ps stretch is missed at both measured corners. The pump is no longer the reason, because the VCO term in the same runs is 1.58 and 2.14 ps, where it was 0.79 and 0.90 ps in the runs that first showed the failure.
