# Model: calibration plant with narrow ILFD windows

The model bench builds a plant from its own run (the 16 bands at vdd/2, Kvco at the operating
point, the ILFD's free-running map and a lock range for every DAC code) and runs the RTL calibration
in Icarus around it. With the first ILFD design the calibration failed at tt and ss_hot, because the
DAC steps were 3 to 5 MHz at the output, under one count (fixed in the ILFD and its DAC). After that
the calibration locked at tt and ff_cold but ended on DAC code 2, where the ilfd bench calibrates to
code 5.

## Cause

The plant gave every code the preset code's lock range, moved with the code's free-running
frequency. That range came from the upward sweep described in "Model: ILFD lock range read from an
upward sweep", which found only 3.238 to 3.546 GHz at tt, a range that starts 19 MHz above twice
the code's free run. Every window was therefore narrow and sat on the low codes.

The ilfd bench's counts at 3.192 GHz show how wide the windows really are. In the runs that the
logic bench's plants were typed from, codes 0 to 11 gave the locked count at tt and 0 to 12 at
ss_hot, and in its last run at ff_cold codes 0 to 10 did.

## Fix

Every code's range is still placed about twice its free-running frequency, as in the logic bench's
plants, but its margins below and above come from codes counted in the model bench's own run, as the
calibration reads them: 15 ns of settling, then 30 output cycles at the CML2CMOS output, and a code
counts locked when twice its output lies within half a count (6.25 MHz) of the input. The count's
own bins are not used, because a frequency such as 3.30 GHz falls on a bin edge, where a locked
output reads either count.

- At 3.192 GHz the preset code is counted with the two edges of the window that it would give if
  it held just the rows (3.10 to 3.30 GHz), and one code beyond each.
- One more code on each side then narrows the bounds: the code midway between the outermost locked
  code and the nearest failing one, or the next code out when none failed.
- Each margin lies between the largest distance at which a code counted locked and the smallest at
  which one did not. The middle is taken, or the lower bound when no code failed on that side.
- Codes that do not oscillate alone take the nearest live code's range when a dead code counted
  locked, and no range otherwise.

## Results

Model bench, schematic, `signoff sim signoff/sarild.toml model --corner X`.

| corner | codes counted at 3.192 GHz, all locked | margin below / above twice the free run (MHz) | cal band, DAC | ilfd bench's calibrated code |
|---|---|---|---|---|
| tt | 1, 2, 3, 5, 8, 9, 10 | 173.9 / 105.6 | 7, 4 | 5 |
| ss_hot | 1 (dead alone), 2, 6, 10, 11, 12 | 89.3 / 129.8 | 4, 5 | 6 |
| ff_cold | 0, 1, 5, 6, 7, 8 | 169.9 / 106.2 | 8, 4 | 5 |

The calibration locks at every corner. No counted code failed in these runs, so each margin is the
lower bound that the outermost locked code sets, and the windows are a code or so narrower than
they may be. In an earlier run at tt code 11 (201 MHz above 3.192 GHz) did not count locked, so the
tt window at 3.192 GHz is codes 0 to 10. The calibration ends one code below the ilfd bench at
ss_hot and ff_cold. At tt it keeps band 7, which holds at 3.164 GHz against the aim of 3.184 GHz,
and code 4 is the middle of that band's window in the plant (codes 0 to 8).
