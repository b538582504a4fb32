[case]
about = "Start-up at ff_cold: calibration from reset, release and lock at the loop bench's word."
kind = "calibration"
plant = "ff_cold"
ratio = 15.96
