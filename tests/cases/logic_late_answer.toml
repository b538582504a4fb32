[case]
about = "As late_divider, but the divider wakes after the fifth count, at code 3, has asked for its first snapshot. That request is answered only when the divider starts, inside the window, so the snapshot is late and the count would cover part of the window. It must read as no count."
kind = "late_divider"
plant = "tt"
ratio = 15.96
dead_codes = [8, 0, 1, 2, 3]
wake_cycles = 60
