# ILFD tunes too high at ff_cold

At ff_cold the free-running frequency runs from 1.618 GHz at code 0 to 1.866 GHz at code 15, against 1.517 to 1.796 GHz at tt. Code 0 is already above the 1.581 to 1.611 GHz that the held VCO needs, so every calibration ends at code 0 and the lock range cannot be centred on the input.

With 150 ns of settling, code 0 locks from between 3.05 and 3.10 GHz up to between 3.25 and 3.275 GHz. The lower row holds and the upper row (3.30 GHz) fails. Code 1 does not lock at 3.162 GHz. With the bench's 70 ns of settling, code 0 at 3.162 GHz still drifts 1.24 degrees over the judged cycles, so the bench's window search finds no code at all at this corner.

The DAC steps also shrink at ff_cold. Between codes 1 and 8 (vtune 0.71 V down to 0.52 V) they are 10.4 to 14.2 MHz, because the taps were spaced for the tt C-V curve of the varactors.

The ff_cold band has to move down by about 0.1 GHz, and the tt and ss_hot bands must not follow it, so more tuning range is needed. Raising the top tap is limited by the parasitic mode at about 0.78 V. A longer varactor or a switched MIM step could give the range, and neither has been tried yet.
