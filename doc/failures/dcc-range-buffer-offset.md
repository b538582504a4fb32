# DCC range bench: the kit buffers moved the input duty by 8.5 points

The first cut of the dcc_range bench set its pulse source to the duty it meant to test and drove the DCC through sky130_fd_sc_hd__buf_2 and buf_4. In a scratch run at tt, a source at 50 % gave 58.5 % at the DCC input (and 50.64 % at its output, with vctl at 1.26 V). A sweep of source duties from 30 to 70 % would then have tested inputs of about 38 to 78 %, which misses the low edge of the range and spends points far beyond the high one.

## Cause

The buffers' rising and falling delays differ by about 53 ps at tt, which lengthens the high time by nearly the same amount at every duty. At 1.596 GHz that is 8.5 points. The dcc_range runs of 2026-12-21 read 8.71 points at ss_hot and 7.56 at ff_cold.

## Fix

The bench first runs the source at 50 % for 30 cycles and reads the offset at the DCC input (buffer_offset_pct). Each source is then set that much below the duty aimed at, and the tables give the duty measured at the DCC input. From 48 to 60 % every input landed within 0.5 points of its aim. Short high times lose more at ss_hot, where 40 % came out at 38.65 %, 35 % at 32.53 % and 30 % at 25.52 %. The range edges are read from the measured inputs, so this moves no figure.
