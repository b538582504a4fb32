[case]
about = "Bank moved so that the aim (15.96, the default word less half the spread) falls midway between bands 7 and 8, at the corner with the least reach. Lock must hold through the whole spread from either band."
kind = "spread"
plant = "ss_hot"
ratio = 16.0
midway = [7, 8]
spread = true
hold_us = 70
depth_pct = [0.45, 0.55]
rate_khz = [31.5, 1]
