# Logic: a calibration left running after cal_start

A write of cal_start with both manual bits set, made while the calibration was counting, moved the sequencer to its manual start but left the calibration's own state machine running. Its counts kept sampling the shared div_clk counter after release, where the lock detector reads it too, and its band and DAC registers kept changing behind the manual codes. The register testbench of sarild_ctrl writes cal_start at that point.

The calibration now has an abort input, driven by the same pulse that clears the flags on cal_start. The count engine and the search both return to idle before the sequencer can start a new calibration on the next cycle.
