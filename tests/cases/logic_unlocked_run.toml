[case]
about = "ILFD map 40 MHz up, so at the first trial band (band 7) the locked window is codes 3 to 7 and the predicted code 8 is free-running, which forces a full DAC pass. Codes 0 to 2 never lock and run free at 1620 MHz, a count of 259.2 above the aim, and form a run of three ahead of the window. The full pass must keep the longer locked run."
kind = "calibration"
plant = "tt"
ratio = 15.96
ilfd_shift_hz = 40e6
unlocked = [[0, 1, 2], 1620e6]
full_pass_band = 7
