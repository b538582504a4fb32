# Flow: hierarchical netlist disagreed with the database

With OPENROAD_HIERARCHICAL set, the flow bench's OpenSTA run on 6_final.v and 6_final.spef gave 0.35 ns of setup slack and 0.22 ns of hold slack at the slow corner, while the flow's own figures, and OpenSTA on 6_final.odb with the same Liberty and SPEF, gave 0.80 ns and -0.03 ns. OpenSTA warned that nets of the SPEF (ANTENNA_1, ANTENNA_2) were missing from the Verilog and that a pin of the hold register was not on the net that the SPEF gave it. The bench stopped on its check that its own figures lie within 0.25 ns of the flow's.

OpenROAD warns that its hierarchical mode is still in development (ORD-0012). flow/config.mk now keeps the hierarchical synthesis, which is what keeps the adders fast, and lets OpenROAD link the netlist flat. The flow bench's figures then agreed with the flow's within 3 ps. The hold miss at the slow corner (-0.03 ns, an input from the host into ratio_frac, 0.13 ns lost between the routing estimate and the extracted wires) was closed by a hold margin of 0.3 ns.
