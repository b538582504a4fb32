# Logic: the final band comparison always kept the faster band

In the first logic bench run the calibration calibrated at 125 C for ff_cold kept band 6, 36.7 MHz above the aim, where band 7 lay 10.5 MHz below it. Every other case had chosen correctly by chance, because the faster band of the pair was also the nearer one.

The 512-cycle counts were compared with twice the aim, although a 512-cycle count scaled by 2^15 already meets the aim in its own units (2^-16 of a 256-cycle count). Both distances were then about the size of the aim itself, and the larger count always looked nearer.

The comparison now uses the aim unscaled, and the temperature cases at ff_cold keep band 7 in both directions.
