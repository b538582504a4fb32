# Loop: the pump fitted at the start vctrl missed the settling run's lock point at ss_hot

## What failed

Once the probe run was gone, a first form of the loop bench fitted the pump and the filter at the
start vctrl, beside the held run, to save wall time. At ss_hot (`signoff sim
signoff/sarild.toml loop --corner ss_hot`, 2026-12-22) the start vctrl was 0.9657 V, but the held
VCO ran 1 MHz slow there and the settling run settled at 0.9748 V. The fit predicted a lock point of
2461.1 ps, and the settling run measured 2477.8 ps. Its worst error over the last 50 cycles was
19.55 ps against the 20 ps limit. The settling run alone, rerun by hand on the same fits, read
19.86 ps with a largest step of 12.5 ps and 22.55 ps (lock 0) with 25 ps. The step size is not the
cause.

## Cause

The pump's offset sink and up current move with the output voltage. The pump deck at ss_hot gave a
lock point of 2461.0 ps at 0.9657 V and 2466.1 ps at 0.975 V, so 9 mV of vctrl moved the prediction
by 5 ps. What is left, about 12 ps at ss_hot, lies between the pump deck and the pump on the chip's
own bias, and was there before.

## Fix

The pump and the filter are measured after the held run, at the vctrl where the held VCO's own
frequency says the loop will settle, as they were before the probe run was removed. The VCO's step
still runs beside the held run. The bench as it stands read 2466.0 ps predicted and 2477.8 ps
measured at ss_hot, a worst error of 14.54 ps, and lock.
