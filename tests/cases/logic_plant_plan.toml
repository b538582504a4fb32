# The architecture plan's figures at typical, for the plant's own tests. The
# bank runs from 3.55 GHz (code 0) to 2.85 GHz (code 15) in equal ratios, and
# the ILFD free-runs from 1.40 GHz (code 0) to 1.80 GHz (code 15) in equal
# steps. Each code locks within 3.5 % of twice its free-running frequency. Kvco
# is the plan's 100 MHz/V and the control range 0.45 V to vdd - 0.45 V.

[plant]
source = "architecture plan (Frequency plan and Blocks tables), tt: 1.8 V, Kvco 100 MHz/V"
vdd = 1.8
kvco = 100e6
vctrl_low = 0.45
vctrl_high = 1.35
f_ref = 100e6
band_hz = [
    3550.00e6, 3498.40e6, 3447.55e6, 3397.44e6,
    3348.06e6, 3299.39e6, 3251.43e6, 3204.17e6,
    3157.60e6, 3111.70e6, 3066.47e6, 3021.90e6,
    2977.98e6, 2934.69e6, 2892.04e6, 2850.00e6,
]
ilfd_free_hz = [
    1400.00e6, 1426.67e6, 1453.33e6, 1480.00e6,
    1506.67e6, 1533.33e6, 1560.00e6, 1586.67e6,
    1613.33e6, 1640.00e6, 1666.67e6, 1693.33e6,
    1720.00e6, 1746.67e6, 1773.33e6, 1800.00e6,
]
ilfd_lock_low_hz = [
    2702.00e6, 2753.47e6, 2804.93e6, 2856.40e6,
    2907.87e6, 2959.33e6, 3010.80e6, 3062.27e6,
    3113.73e6, 3165.20e6, 3216.67e6, 3268.13e6,
    3319.60e6, 3371.07e6, 3422.53e6, 3474.00e6,
]
ilfd_lock_high_hz = [
    2898.00e6, 2953.20e6, 3008.40e6, 3063.60e6,
    3118.80e6, 3174.00e6, 3229.20e6, 3284.40e6,
    3339.60e6, 3394.80e6, 3450.00e6, 3505.20e6,
    3560.40e6, 3615.60e6, 3670.80e6, 3726.00e6,
]
