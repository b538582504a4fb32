# Typed in from this corner's schematic bench runs: the band frequencies at
# vctrl = vdd/2 and Kvco from the vco bench (band_mhz_CODE, kvco_mhz_per_v), the
# ILFD's free-running map from the ilfd bench (ilfd_free_mhz_CODE). The ilfd bench
# measures lock edges at the calibrated code only, so every code's lock range is
# placed about twice its free-running frequency from the windows it counted.
# Codes 0 and 1 do not oscillate alone at ss_hot (free-running 1 Hz here, which the plant reads as no output), but the
# ilfd bench counted them locked at 3.192 GHz, so they are given code 2's range.
# The bench locked codes 0 to 12 at 3.192 GHz: code 12 (twice its free-running
# frequency 3281.4 MHz) reaches at least 89.4 MHz down and code 13 (3300.6 MHz)
# less than 108.6 MHz, so each code is given 99 MHz below. The calibrated code 6
# (3165.0 MHz) locks at least up to 3.312 GHz, so each code is given 147 MHz
# above twice its free-running frequency.

[plant]
source = "vco bench and ilfd bench at ss_hot, schematic, final runs of the VCO noise and ILFD ss_hot redesigns"
vdd = 1.71
kvco = 1.061e+08
vctrl_low = 0.45
vctrl_high = 1.26
f_ref = 100e6
band_hz = [
    3398.6e6, 3343.6e6, 3290.9e6, 3239.9e6,
    3191.6e6, 3144.1e6, 3097.4e6, 3053.3e6,
    3010.2e6, 2969.1e6, 2927.8e6, 2889.7e6,
    2851.0e6, 2815.7e6, 2780.0e6, 2747.2e6,
]
ilfd_free_hz = [
    1.0, 1.0, 1531.1e6, 1536.6e6,
    1550.1e6, 1568.7e6, 1582.5e6, 1593.6e6,
    1603.6e6, 1613.0e6, 1622.2e6, 1631.4e6,
    1640.7e6, 1650.3e6, 1660.3e6, 1670.9e6,
]
ilfd_lock_low_hz = [
    2963.2e6, 2963.2e6, 2963.2e6, 2974.2e6,
    3001.2e6, 3038.4e6, 3066.0e6, 3088.2e6,
    3108.2e6, 3127.0e6, 3145.4e6, 3163.8e6,
    3182.4e6, 3201.6e6, 3221.6e6, 3242.8e6,
]
ilfd_lock_high_hz = [
    3209.2e6, 3209.2e6, 3209.2e6, 3220.2e6,
    3247.2e6, 3284.4e6, 3312.0e6, 3334.2e6,
    3354.2e6, 3373.0e6, 3391.4e6, 3409.8e6,
    3428.4e6, 3447.6e6, 3467.6e6, 3488.8e6,
]
