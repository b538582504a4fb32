# Logic: a stale snapshot taken as the answer to a wrapped request

div_count's request is a two-bit Gray count, and the reference side took an answer whenever the synchronised answer equalled the request. After three requests that a dead div_clk never answered, the fourth request returns to the value that the answer has held since reset, so it was taken at once, with the snapshot of the last live edge. In the late_divider case the divider wakes inside that fourth count's window, and the RTL before the fix read the count as 173 where every band and code of the plant gives 231 or more. The case was run as `python -m benches.logic late_divider` on a copy of the tree with the RTL of commit 6148647, on 2026-12-22.

The reference side now keeps the previous synchronised answer (answer_last) and takes an answer only on the cycle that it changes to the present request. A request that wraps onto the standing answer is never answered by the divider domain either, because that domain answers only a request that differs from its own answer, so it times out and the count reads as no window. The next request is answered normally.

The late_divider case polls the status register's count field through the calibration and fails on any count that the plant cannot give at some band and code.
