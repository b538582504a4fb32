# Sarild

Sarild is a 1.6 GHz spread-spectrum core-clock generator for SKY130 (sky130A), delivered as
transistor-level IP. A 100 MHz reference drives a fractional-N charge-pump PLL whose LC VCO runs at
3.2 GHz. A differential current-switching Colpitts injection-locked divider (ILFD) halves the VCO to
the 1.6 GHz core clock, and its 4-bit varactor DAC is calibrated together with the VCO band. The
output passes a CML-to-CMOS converter and a delay-line duty-cycle corrector.

```
                 hold (pump node, PFD reset)   band[3:0]              dac[3:0]
ref_clk -> PFD -> CP -> LPF -- vctrl --> VCO 3.2G -> VCO_BUF -> ILFD /2 -> CML2CMOS -+-> DCC -> clk_out 1.6G
            ^                                                                        |
            +---- div_clk 100M <- MMD /12..20 (TSPC-first 2/3 chain) <---------------+
                                     ^ ratio[4:0], registered on the falling edge of ref_clk
   sarild_ctrl (SystemVerilog on ref_clk): MASH 1-1-1, registers; bias (beta multiplier) feeds every block
```

## Results

Every figure below is from a schematic simulation (junction areas and estimated wire loads, no
layout yet) and names the bench run that made it. The loop figures come from the specification's
two-run form, because one settling run of the whole transistor loop costs about 3 CPU-seconds for
each simulated nanosecond, far over its 30 minutes a corner (see the loop section below).

| loop figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| locked (lock_typical, lock_corners) | 1 | no value | 0 | loop bench, both runs |
| settling run: locked, settle time | 1, 0.83 us | 1, 0.76 us | 1, 1.16 us | loop bench, settling run (behavioural VCO, ILFD and MMD) |
| settling run: error over the last 50 cycles, static offset | 5.2 ps, 866 ps | 3.0 ps, 730 ps | 5.8 ps, 999 ps | same |
| ten cycles on transistors: cycle lengths follow the logic's words | yes | no divider edges | yes | loop bench, ten cycles on transistors |
| ten cycles on transistors: error from lock point, first to tenth | 510 to 463 ps | | 514 to 547 ps | same |
| ten cycles on transistors: vctrl step | +80 mV | | +12 mV | same |
| CPU, settling run and ten cycles (s) | 386 and 733 | 381 and not reached | 373 and 760 | same |

The ten cycles on transistors also need a first run of about 100 ns that places the reference, which
costs about 8 CPU-minutes more, so the bench takes about 26 CPU-minutes a corner. The figures are
from a run of `bash .ci/run` on a clean clone of commit a3fbc66, in
build/signoff/sarild/spec/loop/CORNER/command.log. `plots/lock_tt.png` and `plots/settle_tt.png` come
from `make loop`.

| row (limit) | tt | ss_hot | ff_cold | bench run |
|---|---|---|---|---|
| vco_range_low (at most 3.15 GHz) | 2.778 | 2.629 | 2.950 | vco bench, schematic |
| vco_range_high (at least 3.25 GHz) | 3.765 | 3.566 | 3.988 | vco bench, schematic |
| vco_code_overlap (at least 0.25 %) | 0.913 | 0.372 | 1.346 | vco bench, schematic |
| ilfd_lock_low (at most 3.10 GHz) | 3.000 (search span end) | no window | no window | ilfd bench, schematic |
| ilfd_lock_high (at least 3.30 GHz) | 3.341 | no window | no window | ilfd bench, schematic |
| duty_cycle (48 to 52 %, ss_hot, 10 mismatch samples) | | 50.45 to 51.04 | | duty bench, schematic |

Rows not met or not built yet stand in `signoff/pending` with their reasons: bandwidth, phase
margin, jitter, spread, calibration, reference spur, power, model agreement, the logic bench and the
logic's flow.

## The closed loop

The loop bench (`benches/loop.py`, `make loop`) runs at N = 15.96 with the MASH in SystemVerilog,
co-simulated through ngspice's d_cosim with Icarus, driving the MMD's ratio pins through kit
buffers (sky130_fd_sc_hd__buf_2). It starts from the calibrated band and DAC codes in
`benches/loop_presets.toml` (the table names the bench run behind each value) with the pump node
preset and the reference 0.5 ns ahead of its lock point. Its two runs are:

- The settling run: the transistor PFD, pump, filter and bias around a behavioural VCO, ILFD and MMD
  fitted to this corner's block benches (`benches/loop_fit_CORNER.toml`). It runs until settled and
  judges lock as the phase error per reference cycle, less the MASH's own quantisation phase,
  staying within 20 ps of its mean over the last 50 cycles with no drift. The mean is the pump's
  static phase offset, which its offset current sets on purpose.
- Ten reference cycles on transistors alone: every block as transistors, the logic in d_cosim,
  released in lock with the 0.5 ns error. Each divider cycle must have the length of the word the
  logic gave it, and the error must shrink, which shows a correction of the right sign.

`locked` is 1 only when both hold.

A settling run of the whole loop on transistors was not used. Its cost was measured at about 3
CPU-seconds for each simulated nanosecond at tt (the 100 ns placing run takes 7 to 8 CPU-minutes), so
the 3 to 4 us that the loop needs to settle would take some 3 hours a corner, far over the 30
minutes that the specification allows before the two-run form takes its place.


CI (`bash .ci/run`) took about 35 minutes on 8 cores, 30 of them in signoff's spec check, where
the loop bench at its three corners is the longest part.

## Block benches

The blocks' own benches carry no row of the specification and run by hand (`make pfdcp`,
`make mmd`). Their last runs, schematic, gave the figures below.

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| pump current up / down (uA) | 100.3 / 100.5 | 80.1 / 79.9 | 125.2 / 125.9 | `make pfdcp CORNER=...` |
| static phase offset, reference early (ps) | 865 | 752 | 968 | `make pfdcp CORNER=...` |
| pump node error in hold (mV) | 0.12 | 4.4 | 3.0 | `make pfdcp CORNER=...` |
| detector pulses in hold | 0 | 0 | 0 | `make pfdcp CORNER=...` |
| MMD period errors, ratios 12 to 20 and a changing word | 0 | 0 | 0 | `make mmd CORNER=...` |
| MMD plus CML2CMOS delay (ps) | 301 | 386 | 240 | `make mmd CORNER=...` |
| VCO drift, fixed code, -40 to 125 C (MHz) | -9.6 | -10.2 | -22.7 | vco bench (budget 21.7, 13.0, 27.8) |
| VCO Kvco at the calibrated code (MHz/V) | 116 | 107 | 118 | vco bench |
| ILFD smallest DAC step (MHz) | 16.9 | | 10.4 | ilfd bench (3 counts need 19) |

## Tools

The project needs `signoff`, the sign-off tool of these machines, together with ngspice 45 (with
d_cosim and Icarus), Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`. signoff judges every
figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

Each of these commands does the whole set-up on a fresh machine (a Python environment in
build/venv with the packages of requirements.txt) and then its work:

```
make loop      # the loop bench at tt, both runs, writing plots/lock_tt.png
make test      # builds the RTL and passes the tests
```

`bash .ci/run` is what CI runs: the tests, then `signoff run` on every configuration in signoff/,
then the pending list. `make vco`, `make ilfd` and the other bench names run one bench at one corner
(`CORNER=ss_hot`). `make loop-behavioural` runs the fast loop with behavioural VCO, ILFD and MMD.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one block a file, hand-written subcircuits on the kit's devices, and sarild.spice, the level above |
| models/ | the coil pi model and the behavioural blocks of the fast loop |
| rtl/ | the control logic in SystemVerilog |
| benches/ | the command benches that signoff runs, and the loop presets |
| sarild/ | the deck runner, the measurements and the MASH reference model |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table, the registers and the failure notes |
