# VCO drift over temperature beyond the control budget

With the nfet-only core and taps from a plain resistor divider on vdd, the code nearest 3.2 GHz at vctrl = vdd/2 fell by 16.4 MHz (tt), 16.7 MHz (ss) and 30.3 MHz (ff) from -40 C to 125 C. The control range left after band choice and spreading is 14.7 MHz at ss and 23.0 MHz at ff, so both were exceeded. The varactor threshold falls with temperature while its gate tap does not, so every segment gains capacitance.

The bottom of the offset divider is now two diode-connected nfets (100 um, l=1) in place of the last resistor. They run at low current density, so tap3 falls by 1.6 mV/C at tt and tap2 and tap1 follow by their share of the divider (1.0 and 0.5 mV/C). At 27 C the taps sit at 1.17, 1.38 and 1.59 V, close to the 0.64, 0.76 and 0.88 of vdd they had before. The drift became 9.6 MHz (tt), 10.2 MHz (ss) and 22.7 MHz (ff), inside the budgets of 21.7, 13.0 and 27.8 MHz. The taps no longer scale with vdd either, and Kvco flatness at ss_hot went from 11.6% to 10.5% with this change.

The top segment is still tied to vdd and does not track. A third diode, or a top tap from a reference below vdd, would take more of the drift out at ff, where the drift is largest.
