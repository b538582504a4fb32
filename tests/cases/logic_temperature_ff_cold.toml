[case]
about = "Calibrated at -40 C with lock held while the chip warms to 125 C, then calibrated at 125 C with lock held while it cools to -40 C, spreading on. The bank moves by the VCO drift at a fixed code between -40 and 125 C that the vco bench printed at ff_cold in its final run of the VCO noise redesign (drift_mhz 25.58), taken as linear in temperature from the plant's own -40 C."
kind = "temperature"
plant = "ff_cold"
ratio = 16.0
spread = true
drift_hz = 25.58e6
fitted_c = -40
cold_c = -40
hot_c = 125
ramp_us = 20
hold_us = 20
