[case]
about = "After lock the ILFD map moves up by 120 MHz at its output, so the locked code no longer holds the VCO: the tt plant's codes reach 214 MHz below twice their free-running frequency, and the move takes 240 MHz off that at the VCO. lol must follow, then the DAC sweep at the same band and lock again."
kind = "slip"
plant = "tt"
ratio = 15.96
slip_hz = 120e6
