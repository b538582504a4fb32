# Loop filter: pump node 39 mV low in hold

With hold high the pump node sat 38.8 mV below vdd/2. About 20 mV came from the divider's own switches, since the pfet at the top (w=20) dropped 73 mV and the nfet at the bottom 32 mV. The rest was the pump's constant 12.5 uA sink flowing through the divider's 1 kOhm and the transmission gate.

The top switch was widened to w=40 and the top resistor shortened to 1.9 kOhm, so the divider sits about 8 mV high unloaded and the sink brings the pump node to vdd/2. The error is now 0.1 mV at tt. The trim assumes the pump's offset sink, so it must change with it.
