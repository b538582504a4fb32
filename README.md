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

LOOP_TABLE

| row (limit) | tt | ss_hot | ff_cold | bench run |
|---|---|---|---|---|
VCO_ROWS
ILFD_ROWS
| duty_cycle (48 to 52 %, ss_hot, 10 mismatch samples) | | 50.45 to 51.04 | | `make duty CORNER=ss_hot`, schematic |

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

`locked` is 1 only when both hold. CPU_LINE


## Tools

The project needs `signoff`, the sign-off tool of these machines, together with ngspice 45 (with
d_cosim and Icarus), Icarus Verilog, Yosys and the sky130A PDK under `$PDK_ROOT`. signoff judges every
figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints.

Two commands do the whole set-up on a fresh machine and then the work:

```
bash .ci/run                 # installs, builds, passes the tests and runs signoff on every configuration
make loop                    # the closed transistor loop at tt, writing plots/lock_tt.png
```

`make test` runs the tests alone, and `make vco`, `make ilfd` and the other bench names run one bench
at one corner (`CORNER=ss_hot`). `make loop-behavioural` runs the fast loop with behavioural VCO, ILFD
and MMD.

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
