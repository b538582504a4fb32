# Loop: no correction in ten transistor cycles at ff_cold

At ff_cold the settling run with the behavioural VCO, ILFD and MMD locked, but the ten cycles on
transistors did not correct. Released 514 ps late of the lock point, the error grew to 547 ps, and
vctrl rose only 12 mV where it rose 80 mV at tt. Every divider cycle still had the length of its
word, so the divider chain ran.

The ILFD was at DAC code 0 here, because the ilfd bench finds no window at this corner: the lowest
code already free-runs above half the held VCO frequency. An ILFD held near its lock edge adds a
phase that moves with its own settling, and the VCO at the preset vctrl may also run slow of the
target with the ILFD as its load. Neither has been separated yet. The row stays pending until the
ILFD has a window at ff_cold, and the ten-cycle run is repeated there.
