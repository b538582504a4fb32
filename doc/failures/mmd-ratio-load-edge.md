# MMD: ratio register loaded on the wrong edge

The first cut of the chain loaded the ratio register on the falling edge of mo1, the end of the output pulse. A cycle-level model of the gate netlist was run over random ratio sequences, and about a third of the output periods came out wrong, although every static ratio divided correctly.

## Cause

In this 2/3 cell a swallow is decided at the input edge that ends the cell's own mo pulse. The modulus pulse travels from the last cell to the first, but the decisions then ripple back up the chain: cell 1 decides one input cycle after mo1 rises, cell 2 about two cycles later, cell 3 about four and cell 4 about eight. Loading the word at the end of mo1 split one output period between two words.

## Fix

The register is now loaded on the rising edge of mo1, before the first decision of the next period. The word must then be stable for one static flip-flop setup time before mo1 rises, and it may change at any time during the rest of the output cycle. The locked reference changes it on its falling edge, about 5 ns away from either limit. With this change the model gave no wrong period over 3000 random ratios from 0 to 31.
