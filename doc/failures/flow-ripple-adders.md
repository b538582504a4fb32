# Flow: synthesis mapped the adders as ripple chains

With SYNTH_ARGS = -noabc alone, the stock synthesis still gave ripple-carry adders on sky130hd, so a single 20-bit add took about 13 ns at ss, 100 C, 1.60 V before any repair. Two causes were found in the synthesised netlists:

- The platform's full-adder map (ADDER_MAP_FILE, extract_fa) turns adders into chains of fa and ha cells.
- Without that map, the Kogge-Stone adders that yosys builds are flattened with the logic around them, and abc's restructuring turns them into maj3 chains. The tighter delay target tried (ABC_CLOCK_PERIOD_IN_PS of 5000 and 3500) gave an identical netlist, because the flow's abc script does not use it.

Worst setup slack at the slow corner, read by OpenSTA on the synthesised netlists with the pipelined MASH (no wires, no repair):

| synthesis | modulator | ratio | calibration |
|---|---|---|---|
| flat, platform adder map | -2.97 | -1.65 | -6.98 |
| flat, no adder map | -3.61 | -0.74 | -3.81 |
| flat, no adder map, abc in the generic pass | -4.66 | -0.84 | -4.15 |
| wrapped operators (SYNTH_WRAPPED_OPERATORS) | -1.39 | -0.72 | -13.05 |

After the floorplan step, hierarchical synthesis without the adder map was best: the modulator met, the ratio path was at -0.17 ns and the calibration at -2.41 ns, against -2.77, -0.09 and -2.57 ns flat. flow/config.mk therefore clears ADDER_MAP_FILE and sets SYNTH_HIERARCHICAL and OPENROAD_HIERARCHICAL. OpenROAD warns that its hierarchical mode is still in development (ORD-0012), and the routed netlist 6_final.v keeps the module hierarchy (calibration/..., modulator/...).
