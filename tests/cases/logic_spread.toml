[case]
about = "Spreading from lock at the default word, with its depth and rate taken from the divider words."
kind = "spread"
plant = "tt"
ratio = 16.0
spread = true
hold_us = 70
depth_pct = [0.45, 0.55]
rate_khz = [31.5, 1]
