# Logic: behavioural divider started half a cycle off

In the first closed-loop run the behavioural MMD started counting on the falling edge of hold. The wrapper releases hold on a falling edge of ref_clk, so the first divider edge came about 5 ns after the reference edge and the loop started far outside the 0.5 ns that was intended.

The MMD now waits for the first rising edge of ref_clk that sees hold low, then for start_ps, and starts on the next VCO edge.
