# Logic: the calibration's aim followed the registers while it ran

A ratio write during the calibration changed its aim between trial bands. In the aim_write case the word moves from 15.96 to 15.5 while the second trial band (band 3) is counted. The RTL before the fix kept band 7, which band 7's count had chosen for the old aim and which cannot reach 3.1 GHz, ended the calibration with cal_done and then never locked, so the lock wait ended in cal_fail. This was run as `python -m benches.logic aim_write` on a copy of the tree with the RTL of commit 6148647, on 2026-12-22.

The aim was the registered difference of the word and half the spread depth, recomputed every cycle. The binary search and the final comparison each compare counts with the aim of their own moment, so a search that has already halved its bands on the old aim cannot reach a band for the new one.

rtl/sarild_ctrl.sv now latches the aim on cal_go. regs raises aim_write one cycle after any write to ratio_int, ratio_frac or spread_depth, and the sequencer returns to its start on aim_write during the calibration or the lock wait that follows it. It aborts the calibration's own state machine and clears cal_done but keeps lol. A write on the cycle of cal_go is still caught, because the latch takes the aim registered before that write and aim_write then arrives during the calibration. With the fix the case restarts at band 7, keeps band 9 and locks at 15.5.
