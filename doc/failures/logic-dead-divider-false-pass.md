# Logic bench: the dead-divider case passed on any ending

The dead_divider case checked only that the calibration ended, and looked at hold only when the ending was cal_fail. A calibration that took dead counts for counts and ended in cal_done with no div_clk passed. To show this, a copy of the RTL that reads every count without a first answer as a count of 0 was run as `python -m benches.logic dead_divider` on 2026-12-22. The calibration ended in cal_done after 185 us.

The case now requires cal_fail, cal_done low, hold high for 20 us after the failure and no lock, and it fails on that copy. With the present RTL it ends in cal_fail after 802 us (`signoff sim signoff/sarild.toml logic`, 2026-12-22).
