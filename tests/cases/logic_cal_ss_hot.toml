[case]
about = "Start-up at ss_hot: calibration from reset, release and lock at the loop bench's word."
kind = "calibration"
plant = "ss_hot"
ratio = 15.96
