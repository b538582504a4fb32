# Model: cold start over the 100 us stretch

The model bench runs the RTL from reset around its own plant and prints the time from reset release
to lock, calibration included. The plan's budget was about 93 us: bias 2 us, VCO 1 us, four trial
bands of about six codes (65 us), the final comparison (10 us), settling (5 us) and lock detection
(10 us). With the plant built from the ILFD counts every corner takes longer.

| corner | cold start (us) | codes counted in the four trial bands | final comparison (us) | release to lock (us) |
|---|---|---|---|---|
| tt | 151.4 | 44 (10, 11, 12, 11) | 10.8 | 12.9 |
| ss_hot | 168.4 | 50 (11, 12, 14, 13) | 10.8 | 12.9 |
| ff_cold | 125.9 | 35 (8, 8, 9, 10) | 10.8 | 12.9 |

## Cause

Each DAC count takes 283 reference cycles (16 of settling, the 256-cycle window and the count's
handshake), 2.83 us. The ILFD locks over most of the DAC at a held VCO frequency, so the windows are
7 to 12 codes wide, and the sweep counts every code of the window and one past it on each side
before it closes. Each trial band then takes 8 to 14 counts instead of about six, and the four
trial bands take 99 to 142 us alone.

The path was read from a trace of band, DAC and hold in the same RTL run around each corner's plant
(Icarus, logic bench harness). The path does not depend on the corner's analog figures beyond the
window widths.

## Fix

None in this change. The stretch row gates nothing, and the calibration logic was left as it is.
Closing a window once it holds enough codes to name its middle, instead of counting it to its far
edge, would take the trial bands near the plan's six codes.
