[case]
about = "Start-up at tt: calibration from reset, release and lock at the loop bench's word."
kind = "calibration"
plant = "tt"
ratio = 15.96
