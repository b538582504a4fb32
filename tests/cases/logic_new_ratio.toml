[case]
about = "After lock the word moves from 15.96 to 16.5 (3.3 GHz), beyond the band's reach. lol must follow, the sweep count misses the new aim, and the whole calibration must find a new band and lock."
kind = "new_ratio"
plant = "tt"
ratio = 15.96
new_ratio = 16.5
