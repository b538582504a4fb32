[case]
about = "The word moves from 15.96 to 15.5 while the calibration counts its second trial band (band 3), after band 7 has steered the search. The calibration must start again for the new aim and end in lock at 15.5."
kind = "aim_write"
plant = "tt"
ratio = 15.96
new_ratio = 15.5
after_bands = [8, 7, 3]
restart_band = 7
