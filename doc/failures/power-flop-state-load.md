# Power bench: a flop's state did not load

## Failure

The first transistor run of the logic that finished read divider word 30 where the gate-level
run had 14, one cycle into the run (Yosys-mapped netlist of sarild_ctrl, by hand, 2026-12-21).
Bit 4 of the ratio register had come up set.

## Cause

The bench tied only the slave latch of every flop to its state, on the rule that ref_clk is low at
the start, so a rising-edge flop holds in its slave and its master follows D. That rule reads the
clock at the port, not at the flop. A register that the RTL writes on the falling edge of ref_clk
and that resets to 1 can be mapped to a rising-edge flop with set behind a clock inverter, and
that flop then sees its clock high at the start. Its master holds the state, and the master was
left to the operating point, which settled it either way. The slave then copied the master once
the ties opened.

## Fix

The gate-level run prints every flop's clock pin as well as its Q at the chosen time, and
gates.FLOPS lists both latches of each flop type with the clock level at which the master holds.
The latch that holds is tied to the state, and the slave too where it follows the master. The run
that followed read the words 14 17 16 16, as the gate-level run did, and all 598 flops equal to the
gate-level run after three cycles.

The comparison itself is what caught the fault: the bench fails unless the words after each
falling edge and every flop after the last one equal the gate-level run's.
