[case]
about = "After lock the VCO freezes at 3.2 GHz. The DAC sweep at the same band counts 256, within 2 of the aim, so it ends in cal_done, but the divider runs 0.64 counts a window fast and lock cannot follow. After the lock wait the whole calibration must run, and with the VCO free again it must end in lock."
kind = "lock_wait"
plant = "tt"
ratio = 15.96
frozen_hz = 3.2e9
recover = true
