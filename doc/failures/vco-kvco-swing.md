# Kvco flatness moved with the swing

Once the VCO reference fell with temperature, the swing at the corner's own temperature moved in the opposite sense to before. The slow corner runs hot and the fast corner runs cold, so ss_hot now works at 0.75 V of differential peak swing and ff_cold at 1.15 V, where both were near 0.85 V. The vco bench then gave a Kvco flatness of 8.07 % at tt, 10.42 % at ss_hot and 14.81 % at ff_cold, against 8.67, 9.95 and 11.30 % before.

Local slopes of the calibrated code (MHz/V) show the shape:

| Corner, code | 0.6 to 0.75 V | 0.75 to 0.9 V | 0.9 to 1.05 V | 1.05 to 1.2 V | Mean |
|---|---|---|---|---|---|
| tt, 6 | 103 | 114 | 114 | 99 | 107 |
| ss_hot, 4 | 100 | 109 to 117 | 117 | 96 | 106 |
| ff_cold, 9 | 86 | 106 | 113 to 115 | 100 | 101 |

At ff_cold the bottom segment (tap3) completes its step about 0.1 V higher than at tt, because tap3 rises by 80 mV in the cold at the fast corner while the varactor threshold barely moves. The large swing then smears it into the middle of the range, and the slope below 0.75 V falls short.

We tried two varactor changes with sweeps of the calibrated code at each corner's temperature (bench deck, run by hand):

| Change | tt | ss_hot | ff_cold |
|---|---|---|---|
| as built | 8.07 % | 10.42 % | 14.81 % |
| bottom segment 64 um (was 56) | 10.04 % | 11.24 % | 13.03 % |
| bottom segment 64 um, tap1 segment 2 um (was 4) | | | 13.16 % |

Neither was kept. A gentler slope of the reference would narrow the swing spread, but it gives back drift at ss_hot, where the margin is 17 MHz. The fix left open is a bottom tap that tracks the varactor threshold over process as well as temperature, so that its step stays put at ff_cold.
