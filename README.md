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

RESULTS_TABLE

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
