# Flow: calibration paths missed setup at the slow corner

After the MASH was pipelined, the first routed run still missed setup by 2.41 ns at ss, 100 C, 1.60 V with the 5% derate (flow bench, OpenSTA with one corner loaded, by hand, 2026-12-21). 55 endpoints missed, all in the calibration (dac, band, above_dac, below_dac, kept_index and the valid and near flags). The worst path started at registers/spread_depth and ran through the calibration target in sarild_ctrl.sv (the word less half the spread depth, a 25-bit compare and subtract, 3.3 ns) into cal.sv, where the error against the count, its absolute value, the comparison of the two distances and the code selection took another 7.6 ns, all in one reference cycle.

Attempts, each a routed run of the stock flow:

1. Synthesis strategies alone (doc/failures/flow-ripple-adders.md): the best left the calibration at -2.41 ns.
2. target registered in sarild_ctrl.sv, and in cal.sv the window flags (at_or_below, window_near) and the two distances registered, with a state S_WEIGH that gives the final counts their cycle before S_CHOOSE. After the clock tree the worst setup was -0.25 ns, on the merged run bounds in cal.sv and on the first MASH accumulator behind the spread subtraction.
3. In cal.sv the merged run bounds and the fit are registered every cycle (a count's value lands one cycle before S_STEP reads them), and in sarild_ctrl.sv the spread word is registered ahead of the MASH. The worst path moved to the divider word on its half cycle (-0.36 ns after the clock tree), so the MASH offset is now formed from the next carries and registered with them. The routed run then met every internal path; the last miss was the hold port (doc/failures/flow-hold-port.md).

The calibration takes one more reference cycle at the end (S_WEIGH), 10 ns against about 120 us. The logic bench passed all 16 cases after each change (by hand, 2026-12-21). The spread word register adds a cycle between a new ratio_frac and its first offset, which the loop benches now take from sarild/mash.py (CTRL_LATENCY).
