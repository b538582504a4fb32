# Logic: a divider that starts during a count gave a short count

The first version of the late_divider case woke the divider one count later than planned, after the count at code 3 had asked for its first snapshot. That request was answered when the divider started, about 80 cycles into the 256-cycle window, and the second snapshot came on time, so the count covered only part of the window and read 171. The handshake fix for stale answers (doc/failures/logic-count-stale-answer.md) does not catch this, because the answer is fresh and only late. An ILFD that starts slowly after a DAC step can do the same. This was run as `python -m benches.logic late_divider` on 2026-12-22 with the handshake fix in place.

rtl/cal.sv now measures the cycles from each of the two requests of a count to its answer and reads the count as no count when they differ by more than two cycles. The margin covers the synchronisers' phase when div_clk runs slower than ref_clk. The case stays as late_answer, in which the count at code 3 must read as no count and every count read must be one the plant gives.
