# Logic: a reference edge counted twice through the ADC bridge

The first d_cosim link run counted two reference edges for every one. The adc_bridge had in_low = 0.7 V and in_high = 1.1 V, and it drives an unknown level while its input lies between the two. Icarus then saw a 0 to x and an x to 1 change on ref_clk, and each of them is a posedge in Verilog, so every flip-flop on ref_clk was clocked twice.

Every bridge into d_cosim now uses a single threshold (in_low = in_high = vdd/2), so the digital node goes from 0 to 1 directly. The VCD reader in sarild/lock.py also counts a 0-x-1 change as one edge, to avoid the same error in the measurement.
