[case]
about = "As lock_wait_recover, but the VCO stays frozen. The whole calibration ends in cal_done on the frozen count, lock does not follow it, and the lock wait must end in cal_fail with hold high."
kind = "lock_wait"
plant = "tt"
ratio = 15.96
frozen_hz = 3.2e9
recover = false
