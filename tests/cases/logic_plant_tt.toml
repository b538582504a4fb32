# Typed in from this corner's schematic bench runs: the band frequencies at
# vctrl = vdd/2 and Kvco from the vco bench (band_mhz_CODE, kvco_mhz_per_v), the
# ILFD's free-running map from the ilfd bench (ilfd_free_mhz_CODE). The ilfd bench
# measures lock edges at the calibrated code only, so every code's lock range is
# placed about twice its free-running frequency from the windows it counted.
# The ilfd bench locked codes 0 to 11 at 3.192 GHz, so code 11 (twice its
# free-running frequency 3392.6 MHz) reaches at least 200.6 MHz down and code 12
# (3419.6 MHz) less than 227.6 MHz: each code is given 214 MHz below twice its
# free-running frequency. Code 0 (3073.8 MHz) locked 3.192 GHz, so each code is
# given 118 MHz above it, which also covers the calibrated code's measured edges
# (code 5 locks at least 3.075 to 3.325 GHz).

[plant]
source = "vco bench and ilfd bench at tt, schematic, final runs of the VCO noise and ILFD ss_hot redesigns"
vdd = 1.8
kvco = 1.058e+08
vctrl_low = 0.45
vctrl_high = 1.35
f_ref = 100e6
band_hz = [
    3474.6e6, 3423.6e6, 3377.6e6, 3330.3e6,
    3291.2e6, 3247.1e6, 3206.5e6, 3165.4e6,
    3132.5e6, 3093.8e6, 3057.3e6, 3021.1e6,
    2988.2e6, 2954.2e6, 2921.4e6, 2889.5e6,
]
ilfd_free_hz = [
    1536.9e6, 1543.2e6, 1555.5e6, 1573.5e6,
    1592.8e6, 1610.5e6, 1626.7e6, 1641.6e6,
    1655.8e6, 1669.5e6, 1682.9e6, 1696.3e6,
    1709.8e6, 1723.4e6, 1737.0e6, 1750.4e6,
]
ilfd_lock_low_hz = [
    2859.8e6, 2872.4e6, 2897.0e6, 2933.0e6,
    2971.6e6, 3007.0e6, 3039.4e6, 3069.2e6,
    3097.6e6, 3125.0e6, 3151.8e6, 3178.6e6,
    3205.6e6, 3232.8e6, 3260.0e6, 3286.8e6,
]
ilfd_lock_high_hz = [
    3191.8e6, 3204.4e6, 3229.0e6, 3265.0e6,
    3303.6e6, 3339.0e6, 3371.4e6, 3401.2e6,
    3429.6e6, 3457.0e6, 3483.8e6, 3510.6e6,
    3537.6e6, 3564.8e6, 3592.0e6, 3618.8e6,
]
