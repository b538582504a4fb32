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

## Outcome

With the recentred ILFD map the ilfd bench calibrates DAC code 5 at ff_cold, and the vco bench band 8.
On those presets the ILFD halves the VCO exactly in the held run (period ratio 2.00000, drift
0.04 degrees, CML2CMOS output rail to rail) and the ten cycles correct. Released 0.5 ns late of the
lock point, the slope falls from 24.51 ps a cycle held to 6.64 released, a change of 17.88 against
the 10.73 asked for, and vctrl rises by 88 mV. The largest difference from the model with the loaded
filter is 8.5% of the step. So the failure belonged to the ILFD held near its lock edge, and the
loop bench reads locked at ff_cold.
