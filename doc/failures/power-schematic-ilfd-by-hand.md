# Power bench by hand: the schematic ILFD stays small

## Failure

Run by hand outside signoff (`python -m benches.power`), the bench failed its operating-point
check: clk_out stayed at 1.8 V and the divider stopped after the first 10 ns, although the VCO ran
at 3.23 GHz and the ILFD's output crossed zero at exactly half its rate (tt, preset band 6 and DAC
code 5, 2026-12-21). The ILFD's differential output swung only 0.23 V from 10 ns on, too little for
CML2CMOS to switch.

## Cause

By hand, header_lines in sarild/spice.py loads every block from spice/, so the ILFD and its DAC are the
schematics, not the drawn and extracted netlists that signoff passes in $SIGNOFF_NETLIST. At this
code the schematic ILFD does not oscillate on its own and only follows the injection at a small
amplitude, as the pending row ilfd-start-gain records for start-up gains near 1. With the
extracted netlists, from the same configuration as signoff's model bench, the same deck ran the
ILFD at 1.4 to 1.6 V peak to peak from the start, and clk_out and the divider ran throughout.

## Fix

None in the bench: it is run through signoff (`make power`), which gives it the drawn ILFD. The
check did what it is for, since the shares at that operating point would have been no figure for
the chip.
