# Coils

The VCO's 1.2 nH coil, the ILFD's centre-tapped tank coil (two 6.76 nH halves) and the ILFD's two 20 nH widening coils are placed outside the drawn cells. Each is simulated as the pi model in models/coil.spice: the coil in series with its loss resistance, a capacitance to the substrate at each end that returns through a substrate resistance, and a winding capacitance across the terminals.

We size the pi model of each coil from a planar octagonal spiral on met5 with a met4 underpass. The values are computed by sarild/coil.py from the geometry and from the kit's nominal met5 data, and tests/test_coil.py checks that the widening coils in spice/sarild.spice carry them.

## Estimates

- Inductance is the current-sheet expression of Mohan, del Mar Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE JSSC, 1999), section II. The modified Wheeler expression of the same section must agree with it within 5 %, which catches a geometry outside the range where either holds.
- Series resistance, oxide capacitance, substrate resistance and capacitance, and the underpass (winding) capacitance follow Yue and Wong, "Physical Modeling of Spiral Inductors on Silicon" (IEEE Trans. Electron Devices, 2000), section II. The series resistance includes the skin effect at the working frequency.
- Yue's oxide capacitance counts the line's area only. For lines of 4 um the fringe is larger than the area term, so the fringe of the winding's outer and inner edges is added at the kit's perimeter capacitance. The edges between turns face each other and are not counted.
- The met5 thickness (1.26 um), its height above the substrate (5.37 um), its sheet resistance (29 mOhm/sq), its area and fringe capacitance to the substrate (6.32 aF/um2, 38.85 aF/um) and its overlap capacitance to met4 (68.33 aF/um2) are read from the SKY130 kit's Magic technology description (render and extraction sections, nominal values).
- The kit gives no bulk resistivity. Yue's substrate conductance and capacitance per area are set from an assumed 10 ohm cm with the return 20 um deep. The substrate capacitance is then left out of the SPICE model, because at 3.2 GHz its admittance is about a fifth of the substrate resistance's.
- The self-resonance is taken with one end grounded, from the inductance against the winding capacitance and the shunt of the other end (oxide in series with the substrate, as a parallel Rp and Cp at the working frequency).

## Geometry and pi model

| Coil | Aim | Shape | Turns | Width (um) | Spacing (um) | Outer (um) | Inner (um) |
|---|---|---|---|---|---|---|---|
| widening (td, ts to vtune) | 20 nH at 3.2 GHz | octagonal, met5 | 10 | 4 | 1.6 | 210 | 101 |
| tank half (ta, tb to ground) | 6.76 nH at 1.6 GHz | octagonal, met5 | 5 | 15 | 2 | 305 | 139 |
| VCO (tp to tn) | 1.2 nH at 3.2 GHz | octagonal, met5 | 2.5 | 20 | 2 | 205 | 99 |

| Coil | L (nH) | Wheeler L (nH) | R at f (Ohm) | Q at f | Cox a side (fF) | Rsi a side (Ohm) | Csi a side (fF) | Cw (fF) | Self-resonance (GHz) |
|---|---|---|---|---|---|---|---|---|---|
| widening | 19.90 | 19.63 | 52.9 | 7.6 | 85.2 | 194 | 54 | 10.9 | 3.89 |
| tank half | 6.86 | 6.74 | 9.1 | 7.5 | 202.9 | 72.5 | 145 | 76.9 | 3.68 |
| VCO | 1.22 | 1.20 | 2.6 | 9.5 | 99.2 | 159 | 66 | 54.7 | 12.2 |

Only the widening coils take these values in spice/sarild.spice (csub=85f, rsub=194, cw=11f, q=7.56 at f=3.2e9). The tank halves and the VCO coil keep their earlier models, and the differences are listed below.

## Widening coils

A widening coil must stay inductive at 3.2 GHz, where it resonates the injection device's drain and source. Its line width trades loss against capacitance:

| Width (um) | Best Q at 3.2 GHz | Cox a side (fF) | Self-resonance (GHz) |
|---|---|---|---|
| 2 | 4.4 | 43 | 5.6 |
| 3 | 6.1 | 68 | 4.5 |
| 4 | 7.6 | 85 | 3.9 |
| 5 | 9.0 | 108 | 3.4 |
| 6 | 10.3 | 134 | 3.0 |
| 10 | 14.8 | 240 | 2.2 |
| 15 | 19.8 | 400 | 1.6 |

Each row is the octagonal met5 geometry of 20 nH (within 2 %) with the highest Q at that width, from sarild/coil.py. The earlier model (Q = 10 at 1.6 GHz, 20 Ohm) matches only the 15 um line, whose self-resonance is 1.6 GHz. We take 4 um, the widest line that keeps the self-resonance 20 % above 3.2 GHz, so Q is 7.6 and not 10. An AC run of the pi model alone in ngspice-45 (one end grounded, 1 to 10 GHz, 2026-12-22) gives its self-resonance at 3.86 GHz, against 5.41 GHz for the earlier 60 fF model.

## ILFD bench with the sized widening coils

We ran the ilfd bench with the sized widening coils at tt and ss_hot and compared it with the 60 fF coils (`signoff sim signoff/sarild.toml ilfd --corner CORNER`, 2026-12-22, drawn ILFD and DAC). These runs carried the first cut of the model, which counted half the edge fringe (75 fF a side, the other values as above). The ss_hot run read 85 fF in its decks after 23:10 UTC. The bench, the VCO buffer and its load were being changed on the same day, and the tt run read the buffer's new netlist after 22:40 UTC, so only the free-running map, the DAC step and the start-up gain, which each run measures first and with the same code, compare cleanly. The tt run used the bench whose lock probes start from the thermal-level seed (9 lines naming SEED), and the ss_hot run a later one that first judges each probe after 50 ns. The 60 fF figures at tt come from a run of the same day on an earlier version, whose lock probes still started from the kick, and those at ss_hot from the CI run of 23684c8.

| Figure | tt, 60 fF | tt, sized | ss_hot, 60 fF | ss_hot, sized |
|---|---|---|---|---|
| free-running map of the running codes (MHz) | 1549.5 to 1779.7 | 1552.4 to 1779.5 | 1554.6 to 1700.4 | 1552.2 to 1701.2 |
| codes that do not start | none | none | 0 to 2 | 0 and 1 |
| smallest DAC step (MHz) | 4.63 | 6.85 | 6.17 | 4.53 |
| lowest start-up gain | 0.945 | 0.968 | 0.821 | 0.843 |
| calibrated code | 5 | 4 | 5 | 5 |
| ilfd_lock_low (GHz, at most 3.10) | 3.075 | 3.075 | 3.086 | not measured (3.0859 in the later run) |
| ilfd_lock_high (GHz, at least 3.30) | 3.325 | 3.325 | 3.3167 | not measured (3.3250 in the later run) |
| edges swept from the calibration frequencies (GHz) | 3.0604 to 3.3386 | 3.0607 to 3.3383 | 3.0603 to 3.3387 | not measured (3.0607 to 3.3383 in the later run) |

At tt the sized coils raise the lower end of the map by 3 to 7 MHz (codes 0 to 4) and leave the top codes within 1 MHz. The smallest step grows from 4.6 to 6.9 MHz and the start-up gain at code 0 from 0.945 to 0.968. The lock edges stay at the bench's search limits (3.075 and 3.325 GHz), and the swept edges stay at the sweep's ends.

At ss_hot the lower codes move up by 2 to 9 MHz and code 2 now starts, so the smallest step falls to 4.5 MHz between codes 2 and 3. The start-up gain rises by about 0.02 at every code. The calibration ended on code 5, as with 60 fF, and code 5 locked from the seed at 3.162, 3.192 and 3.222 GHz. The bench then stopped with exit 1, because its sweep began before the divider had locked (doc/failures/ilfd-sweep-hold-after-seed.md). With the sweep mended, a run started at 23:15 UTC on the 85 fF coils and the tuned buffer load gave code 5 from 3.0859 to 3.3250 GHz, and swept edges of 3.0607 and 3.3383 GHz (`signoff sim signoff/sarild.toml ilfd --corner ss_hot`, 2026-12-22).

The sized coils move the map by less than 10 MHz at both corners, and they do not call for a change in the ILFD core.

## Open items

- The tank halves, if drawn on met5 alone (doc/failures/coil-tank-half-shunt.md), reach Q = 7.5 with 15 um lines and carry about 200 fF a side to the substrate, against Q = 10 and 30 fF in their present model. That moves the ILFD's map down and its start-up gain down, and it was not simulated. Lines on met4 and met5 in parallel would lower the loss at the cost of more capacitance.
- The VCO buffer's load coils (vco_buf_load, 9 turns of 4 um met5 at 1.6 um spacing, 185 um across) reach 13.9 nH, but sarild/coil.py gives them Q = 6.7 at 3.2 GHz and 69 fF of oxide capacitance a side, against Q = 10 and 60 fF in the netlist.
- The VCO coil reaches Q = 9.5 with 20 um lines, and carries about 100 fF a side against the default 30 fF.
- The substrate resistivity is assumed. Every Rsi and Csi scales with it, so the values need a measured or extracted figure before tape-out.
