[case]
about = "Spreading from lock at the default word 16.0, so the triangle borrows from the integer part at once. Every divider word from the end of the calibration through two triangle periods must equal sarild/mash.py's spread word through the MASH."
kind = "spread_words"
plant = "tt"
ratio = 16.0
spread = true
switch_cycles = []
tail_cycles = 7000
