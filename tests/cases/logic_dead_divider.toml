[case]
about = "Nothing reaches div_clk. Every count times out and reads as no window, so the calibration must end in cal_fail with hold high and no lock."
kind = "dead_divider"
plant = "tt"
ratio = 15.96
limit_us = 3000
