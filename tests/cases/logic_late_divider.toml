[case]
about = "div_clk is dead for the counts at codes 8, 0 and 1 and when the fourth count, at code 2, asks for its first snapshot. The two-bit request has then wrapped onto the answer still standing. The divider wakes 60 to 160 cycles later, inside that count's window, and a stale answer taken for the first snapshot would give a count of part of a window."
kind = "late_divider"
plant = "tt"
ratio = 15.96
dead_codes = [8, 0, 1, 2]
wake_cycles = 60
