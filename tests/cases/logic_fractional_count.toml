[case]
about = "Band 7, the first trial band, moved to 3206.25 MHz, a count of 256.5, so the locked codes read 256 and 257 in turn and must still form a window."
kind = "fractional"
plant = "tt"
ratio = 15.96
count_at = [7, 256.5]
