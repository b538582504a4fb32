[case]
about = "Locked at the spread's low end (15.92), then the VCO freezes at 3.2 GHz, so each window reads 257.3 counts. lol must follow within four windows."
kind = "frozen"
plant = "tt"
ratio = 15.92
frozen_hz = 3.2e9
windows = 4
