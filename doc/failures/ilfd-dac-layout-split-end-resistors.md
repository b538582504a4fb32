# ILFD DAC layout: split end resistors moved the taps

The first layout of the DAC drew RS16 (0p35, l=17.55 um) and RS15 (0p35, l=7.49 um) each as two bars in series, folded beside the string. Netgen merges series resistors by adding their lengths, so LVS matched. We then swept the 16 codes at DC on the extracted netlist and on the schematic, with vtune loaded by 1 GOhm only. The extracted vtune was high at every code, by 1 to 2 mV at code 0 and by 24.3 mV at code 15 at tt (0.4449 V against 0.4206 V), 22.5 mV at ss_hot and 25.9 mV at ff_cold.

## Cause

The kit's high-resistance poly model gives each bar a head resistance and 0.247 um of extra body length. For a 0p35 bar that is about 0.9 kOhm at tt, roughly a tenth of RS15. Each split added it once more to both end resistors, and the lower taps rose.

## Fix

RS16 and RS15 are single bars (21.7 um and 11.7 um long) standing beside the string, and their supply ends reach the rails in metal1. The same sweep now gives the schematic's tap voltages within 0.02 mV at every code and corner (extracted layout).

LVS cannot catch this, because the merged length is the same. Every resistor of the kit whose value matters in simulation must be drawn as one bar, or split only where the schematic splits it too.
