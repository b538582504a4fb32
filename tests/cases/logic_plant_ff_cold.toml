# Typed in from this corner's schematic bench runs: the band frequencies at
# vctrl = vdd/2 and Kvco from the vco bench (band_mhz_CODE, kvco_mhz_per_v), the
# ILFD's free-running map from the ilfd bench (ilfd_free_mhz_CODE). The ilfd bench
# measures lock edges at the calibrated code only, so every code's lock range is
# placed about twice its free-running frequency from the windows it counted.
# The ilfd bench locked codes 0 to 10 at 3.192 GHz, so code 10 (twice its
# free-running frequency 3466.4 MHz) reaches at least 274.4 MHz down and code 11
# (3513.8 MHz) less than 321.8 MHz: each code is given 298 MHz below twice its
# free-running frequency. The calibrated code 5 (3196.6 MHz) locks at least up to
# 3.325 GHz, so each code is given 128 MHz above it.

[plant]
source = "vco bench and ilfd bench at ff_cold, schematic, final runs of the VCO noise and ILFD ss_hot redesigns"
vdd = 1.89
kvco = 1.03e+08
vctrl_low = 0.45
vctrl_high = 1.44
f_ref = 100e6
band_hz = [
    3507.5e6, 3459.9e6, 3418.4e6, 3374.2e6,
    3340.6e6, 3299.2e6, 3262.9e6, 3224.2e6,
    3198.9e6, 3162.3e6, 3129.8e6, 3095.4e6,
    3068.4e6, 3036.0e6, 3006.9e6, 2976.4e6,
]
ilfd_free_hz = [
    1542.9e6, 1546.7e6, 1553.2e6, 1563.3e6,
    1577.9e6, 1598.3e6, 1624.1e6, 1652.5e6,
    1680.9e6, 1707.9e6, 1733.2e6, 1756.9e6,
    1779.1e6, 1800.1e6, 1820.1e6, 1839.2e6,
]
ilfd_lock_low_hz = [
    2787.8e6, 2795.4e6, 2808.4e6, 2828.6e6,
    2857.8e6, 2898.6e6, 2950.2e6, 3007.0e6,
    3063.8e6, 3117.8e6, 3168.4e6, 3215.8e6,
    3260.2e6, 3302.2e6, 3342.2e6, 3380.4e6,
]
ilfd_lock_high_hz = [
    3213.8e6, 3221.4e6, 3234.4e6, 3254.6e6,
    3283.8e6, 3324.6e6, 3376.2e6, 3433.0e6,
    3489.8e6, 3543.8e6, 3594.4e6, 3641.8e6,
    3686.2e6, 3728.2e6, 3768.2e6, 3806.4e6,
]
