# Loop: no operating point with the logic in d_cosim

The first transistor loop deck stopped at time zero with "Transient op failed, timestep too small".
Without the d_cosim instance the same circuit found its operating point, but only through ngspice's
ramped fallback (gmin and source stepping both fail, because the beta multiplier's start-up makes
Newton's method hard), and that fallback drops every .ic. With the logic present, each event
iteration of the operating point repeated the whole ramp, and the divider output near mid-rail
flipped the input bridge between iterations, so it never settled.

A start from a saved operating point with `uic` failed too: the device-internal body nodes cannot
take an initial condition, start at 0 V, and the first step drew amperes and knocked the bias into
its off state.

Fix: the loop bench ties the logic's unused div_clk input low, sets the output bridges to 0 while
unknown, gives the reset a real falling edge, and presets the pump node through a bench switch that
opens at the release time instead of .ic. The operating point then settles in two event iterations.
