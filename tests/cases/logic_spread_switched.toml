[case]
about = "As spread_words, but spread_en is cleared 1700 cycles after lock, on the triangle's way down, and set again 600 cycles later. The offset drops to 0 and the triangle starts again from 0, while the MASH runs on."
kind = "spread_words"
plant = "tt"
ratio = 16.0
spread = true
switch_cycles = [1700, 600]
tail_cycles = 7000
