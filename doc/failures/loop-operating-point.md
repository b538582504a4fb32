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

Later cuts of the bias, VCO and ILFD made each failed gmin and source stepping so slow that the held
run at tt had not left its operating point after 17 CPU-minutes. The loop bench's transistor decks
and fit decks now skip both (gminsteps=0, srcsteps=0) and go to the ramped fallback at once, which
finds the operating point in about 15 s.

With the complementary VCO core and its fast-settling tail filter, the ramped fallback no longer
settled at ss_hot. The loop bench's tuning run spent 15 CPU-minutes on its first operating point
without an answer, and a copy of that deck with only the operating point ran for over 4 CPU-minutes.
The same copy with the VCO and ILFD tanks each shorted by a 1 Ohm bench switch found the point in
64 s, with tp and tn at the same 0.668 V that gmin stepping followed by the fallback gives. This points
at a tank that starts to oscillate inside the ramp, so that no steady point is reached.

Fix: every transistor deck of the loop bench shorts both tanks for the operating point, and the
shorts open at 6 ps, before the kicks at 10 ps. At the balanced point the shorts carry no current,
so the operating point itself does not change.

At ff_cold (band 8) the held run then stopped at once: the ramped fallback failed with "timestep too
small", at a node of the VCO's fast-settle inverter with the tanks shorted and at a node of the ILFD
without the shorts. The same deck with gmin and source stepping left on found the point in 18 s,
because the fallback starts from where the failed stepping left off. At tt the stepped deck took
51 s against about 15 s for the fallback alone.

Fix: a whole-chip deck of the loop bench still goes to the fallback at once, and a deck whose
fallback fails is run once more with the stepping on. The bench prints when it does so.
