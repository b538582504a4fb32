[case]
about = "Nothing reaches div_clk. Every count times out and reads as no window."
kind = "dead_divider"
plant = "tt"
ratio = 15.96
limit_us = 3000
