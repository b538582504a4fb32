# ILFD jumps to a 2.3 to 2.6 GHz mode at high vtune

With widening coils of 10 nH and more, the upper DAC codes (vtune above about 0.75 V with 20 nH, above 0.95 V with 10 nH) oscillated at 2.3 to 2.6 GHz instead of near 1.4 GHz. The drain and source of the injection device sit at vtune through the widening coils, so at high vtune the body effect turns the device off. The widening coils then resonate with the varactor gates as a second tank that wins.

We AC-couple the injection gate and bias it from vtune through a PMOS source follower (about 1 V above vtune, up to the rail), which keeps the device on to about 0.75 V with 20 nH coils. The DAC range is kept at 0 to 0.72 V, so every code stays clear of the second mode. A 1 kOhm damping resistor across each widening coil removed the mode but also stopped the oscillator at high vtune and narrowed the lock range, so it was dropped.

The margin is small (code 0 sits at 0.72 V, the mode appeared at 0.78 V), so this must be checked at the slow and fast corners before the block is drawn.
