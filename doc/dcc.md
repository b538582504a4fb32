# Duty-cycle corrector

The DCC takes the 1.6 GHz clock from CML2CMOS and drives clk_out. A chain of five inverting stages carries the clock, so the output is the inverse of the input. Its second stage is current-starved on the falling edge, and a slow loop sets that edge so that the average output sits at vdd/2.

- The reference is vdd/2 from two matched 38 kOhm poly resistors, filtered by 0.5 pF of MIM.
- The detector is a 20 kOhm and 0.5 pF RC on the output (10 ns).
- The OTA is an nfet pair (16 um by 2 um, moderate inversion) with a pfet mirror (4 um by 1 um) on a 20 uA tail. It integrates onto 4.2 pF at vctl, which puts the crossover near 6 MHz.
- In the starved stage, the falling edge goes through a 2 um switch above a 2 um by 0.5 um nfet on vctl. A small nfet on vdd beside it keeps the stage switching when vctl is low. The rising edge has a fixed 1 um pfet with its gate at vss.
- A taper of three inverters (1/2, 3/6 and 8/16 um) drives 100 fF.

A high average pulls vctl down. The starved edge then slows and the output's high time shortens. The failure notes "DCC: OTA input pair in triode gave a duty error" and "DCC: starved pull-up with its gate at vdd/2 gave no output" explain the pair and the delay stage.

| Port | Direction | Notes |
|---|---|---|
| in | in | from CML2CMOS out_dcc, full-swing CMOS at 1.6 GHz |
| out | out | clk_out, inverse of in, into 100 fF |
| vdd, vss | supply | 0.59 to 0.68 mA at 1.6 GHz into 100 fF (dcc_current_ma, duty bench) |

## Correction range

The correction range is the input duty over which the output still meets 48 to 52 %. The dcc_range bench measures it. A pulse source with a set duty drives the DCC at 1.596 GHz through sky130_fd_sc_hd__buf_2 and buf_4, with the 15 fF wire load of clk_dcc and the DCC's 100 fF load. Its buf_4 is about as strong as the CML2CMOS output stage. The buffers lengthen the high time by 7.6 to 8.7 points, so a short run at 50 % first reads this offset, and each source is set that much below the duty aimed at. Every duty in the tables is the one measured at the DCC's own input and output, at vdd/2, over the last 50 cycles of a 1.2 us run. The duty must also have moved by no more than 0.2 points from the 50 cycles before. After the sweep, each edge of the range is bisected three times on the source duty.

Runs: dcc_range bench, schematic, `make dcc-range CORNER=...` by hand on 2026-12-21 (tt started 16:50 UTC, 1950 CPU-seconds; ss_hot 17:07, 1942 s; ff_cold 17:25, 2073 s, on a machine that other runs kept fully loaded).

| corner | range of input duty (%) | next points out (%) | vctl at the two edges (V) | output from 40 to 60 % input (%) |
|---|---|---|---|---|
| tt | 32.50 to 63.83 | 31.79, 64.47 | 0.293, 1.729 | 50.55 to 50.81 |
| ss_hot | 29.18 to 66.95 | 28.31, 67.67 | 0.460, 1.597 | 50.55 to 50.72 |
| ff_cold | 38.72 to 61.26 | 38.09, 61.89 | 0.296, 1.826 | 49.73 to 50.84 |

The range is narrowest at ff_cold. It still leaves more than 8 points on each side of the 47.2 to 49.8 % that CML2CMOS delivers (duty bench, three corners and the ss_hot samples). Below the low edge vctl sits at 0.28 V or less, where the starved nfet is off and the floor device alone sets the edge. At the high edge vctl comes within about 0.1 V of vdd, and the gain of the delay has fallen: at tt vctl moves 0.35 V for the last 3.8 points of input below the edge, against 0.04 V for 2 points at 50 %.

Input and output duty (%) at each point aimed at:

| aimed at | tt in | tt out | ss_hot in | ss_hot out | ff_cold in | ff_cold out |
|---|---|---|---|---|---|---|
| 30 | 28.87 | 60.02 | 25.52 | no output edges | 29.72 | 63.94 |
| 35 | 34.57 | 50.85 | 32.53 | 50.75 | 34.92 | 56.38 |
| 40 | 39.85 | 50.81 | 38.65 | 50.72 | 39.98 | 50.84 |
| 44 | 43.92 | 50.78 | 43.18 | 50.70 | 43.99 | 50.80 |
| 46 | 45.94 | 50.78 | 45.36 | 50.70 | 45.99 | 50.79 |
| 48 | 47.96 | 50.77 | 47.50 | 50.69 | 47.99 | 50.78 |
| 50 | 49.96 | 50.76 | 49.61 | 50.68 | 49.99 | 50.76 |
| 52 | 51.97 | 50.74 | 51.70 | 50.66 | 52.00 | 50.74 |
| 54 | 53.98 | 50.72 | 53.79 | 50.64 | 54.00 | 50.71 |
| 56 | 55.99 | 50.69 | 55.87 | 50.62 | 56.00 | 50.68 |
| 60 | 60.02 | 50.55 | 60.09 | 50.55 | 60.01 | 49.73 |
| 65 | 65.11 | 47.21 | 65.54 | 49.24 | 65.03 | 44.83 |
| 70 | 70.35 | 41.81 | 71.43 | 43.31 | 70.11 | 39.71 |

At ss_hot the 25.5 % input left the output at one level. The bisection points at the edges (input, output, %):

| corner | low edge | high edge |
|---|---|---|
| tt | 31.79, 53.27; 32.50, 51.79; 33.20, 50.74 | 62.56, 49.59; 63.83, 48.46; 64.47, 47.85 |
| ss_hot | 27.41, 65.25; 28.31, 55.58; 29.18, 50.79 | 66.95, 48.15; 67.67, 47.48; 68.40, 46.73 |
| ff_cold | 37.46, 53.09; 38.09, 52.31; 38.72, 51.51 | 61.26, 48.56; 61.89, 47.95; 62.52, 47.34 |

Close to the high edge the loop settles slowly (the ss_hot point at 66.95 % entered the band at 1091 ns of the 1.2 us run), so the high edges are good to about one bisection step.

## Settling

Settling is read per output cycle, from rising crossing to rising crossing at vdd/2. dcc_settle_ns is the start of the first cycle from which every cycle stays within 48 to 52 %. dcc_settle_half_pct_ns is the same within 0.5 points (0.5 % of the period) either side of the final duty, which is the duty of the last 50 cycles. Both count from the start of the run and need at least 50 cycles inside at the end. Otherwise the bench prints the figure as not settled, with the reason.

The duty bench does not start the corrector from its operating point. A switch holds vctl at vdd/2, the OTA's own reference, until 40 ns, and the ILFD, started from the thermal-level seed, runs at full swing by then (see the note "Duty bench: the ILFD started by a kick"). Its settling figures therefore hold for a control node that starts at vdd/2.

Runs: duty bench, nominal, schematic DCC with the drawn ILFD, `signoff sim signoff/sarild.toml duty --corner CORNER --samples 0 -j 1` by hand on 2026-12-21 (tt started 16:19 UTC, 354 CPU-seconds; ss_hot and ff_cold 16:40, 401 and 469 s).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| dcc_settle_ns | 66.3 | 95.1 | 23.1 |
| dcc_settle_half_pct_ns | 99.5 | 120.2 | 77.0 |
| duty_pct (final) | 50.77 | 50.67 | 50.78 |
| dcc_ctrl_v, against vdd/2 | 0.940, 0.900 | 0.930, 0.855 | 0.903, 0.945 |

At every corner the duty first falls after the release, at tt from 48.0 % to 45.6 % at 38 ns, at ss_hot from 41.3 % to 38.4 % at 36 ns and at ff_cold from 52.4 % to 49.7 % at 50 ns. The detector's RC has had only two time constants when the switch opens, which is the likely cause. The duty then overshoots its final value by up to 0.4 points (ss_hot) and settles.

From the operating point, vctl starts near 0.24 V, and the OTA slews the 4.2 pF at about 4 V/us for 200 to 400 ns before the loop takes over. The dcc_range bench starts every run there, so its figures show the start from cold with a buffered source:

| figure (ns) | tt | ss_hot | ff_cold |
|---|---|---|---|
| into 48 to 52 % at 50 % input (dcc_settle_cold_ns) | 314.9 | 439.1 | 207.0 |
| within 0.5 points at 50 % input (dcc_settle_half_pct_cold_ns) | 343.7 | 509.9 | 237.1 |
| into 48 to 52 %, slowest from 40 to 60 % input | 445.8 | 586.3 | 341.7 |
| within 0.5 points, slowest from 40 to 60 % input | 660.1 | 734.8 | 571.0 |

Near the low edge the output can be inside the band from the first cycles (tt at 32.5 and 33.2 %, ss_hot at 29.2 %, ff_cold at 38.7 and 40.0 %), because vctl starts close to where those inputs need it.

## Duty by corner and mismatch

| corner | duty at the DCC input (%) | duty_pct (%) | run |
|---|---|---|---|
| tt | 48.13 | 50.77 | duty bench, nominal, by hand, 2026-12-21 |
| ss_hot | 48.82 | 50.67 | duty bench, nominal, by hand, 2026-12-21 |
| ff_cold | 47.23 | 50.78 | duty bench, nominal, by hand, 2026-12-21 |
| ss_hot, ten mismatch samples | 48.14 to 49.81 | 50.17 to 50.89 | duty bench, CI run of commit 091ff6c, 2026-12-21 (README) |

Every corner reads 0.7 to 0.8 points above 50 % without mismatch, and the ten samples at ss_hot lie from 0.5 points below to 0.2 points above the nominal run there. We have not traced the offset. The loop holds the average of the output at vref, so the asymmetry of the output edges into 100 fF and the OTA's own offset are the candidates. The limit of 48 to 52 % holds with 1.1 points to spare at ss_hot.

## Testbenches

- duty (CI, row duty_cycle): the VCO, vco_buf and the ILFD at their preset codes drive CML2CMOS and the DCC into 100 fF for 320 ns (270 ns while the ILFD was started by a kick). Cut from 340 ns, the ten ss_hot samples of the local CI run of 397c8cc read within 0.06 points of their 340 ns duty when their waveforms end at 270 ns (0.11 points at 250 ns). Besides the duty and the lock checks, it prints dcc_settle_ns, dcc_settle_half_pct_ns and dcc_ctrl_v (vctl over the last 50 cycles). It keeps only the eight vectors it reads, so reading the output from 0 ns costs no extra time. On the header and netlist of the tt run above, its deck took 261 CPU-seconds and 234 MB, against 276 s and 418 MB for the former deck, which saved every node from 190 ns. Both read 50.77 % (run at once by hand on 2026-12-21).
- dcc_range (no row, not in CI): `make dcc-range CORNER=tt`. It runs at most two ngspice runs at once, each on one thread, and 20 runs a corner: a short run that reads the buffers' offset, 13 sweep points and 6 bisection points.

`signoff sim signoff/sarild.toml duty --corner tt` runs the row's ten mismatch samples at tt, on eight cores. Add `--samples 0` for one run without mismatch. Run outside signoff, the benches load the schematic ILFD, which did not start at the tt preset (DAC code 5) within 60 ns in a scratch run of the duty deck, so the duty figures need signoff's netlist with the drawn ILFD.

## Not run

- The correction range and the cold start under mismatch, and with CML2CMOS rather than kit buffers as the driver.
- The settling figures of the ten ss_hot samples. They come with the next CI run.
- A layout of the DCC. It is simulated from its schematic with estimated wire loads.
- Other input frequencies, and supply or temperature steps while the loop is running.
