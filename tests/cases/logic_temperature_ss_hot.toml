[case]
about = "Calibrated at -40 C with lock held while the chip warms to 125 C, then calibrated at 125 C with lock held while it cools to -40 C, spreading on. The bank moves by the VCO drift at a fixed code between -40 and 125 C that the vco bench printed at ss_hot in its final run of the VCO noise redesign (drift_mhz -17.34), taken as linear in temperature from the plant's own 125 C."
kind = "temperature"
plant = "ss_hot"
ratio = 16.0
spread = true
drift_hz = -17.34e6
fitted_c = 125
cold_c = -40
hot_c = 125
ramp_us = 20
hold_us = 20
