# Model: loop fitted away from its operating point

The third review (E2) found five ways in which the model bench measured the loop somewhere other than where it runs, or hid a failure.

- When the preset band could not reach 3.192 GHz inside the control range, the bench took the end of its vctrl sweep, printed a note and fitted the loop there.
- The pump currents and the loaded filter were measured with the pump node at vdd/2, while Kvco was taken at the operating vctrl (0.78 V at tt).
- The VCO tank coil (1.2 nH, Q of 10 at 3.2 GHz) was typed into the bench, so a change to the top level would not have reached the coil loss in the jitter estimate.
- The VCO buffer drove 30 fF on each output in the VCO, impulse sensitivity and edge noise decks, where the chip has the ILFD's injection network on one side and only wiring on the other, beside the buffer's own dummy device.
- A calibration run that crashed, or gave no result, printed cal_locked = 0 and ended with exit 0, so a broken harness read as a design that does not calibrate.

## Fix

- An unreachable target raises, and the bench ends with exit 1 and names the band's range.
- The pump deck and the filter deck hold the pump node at the operating vctrl from the same run.
- The coils are read from the vco_tank and ilfd_coils subcircuits of spice/sarild.spice.
- Every VCO transient drives the ILFD at the preset DAC code, with its coils, DAC, vtune hold and CML2CMOS, as the ilfd bench does, and the 10 fF wire loads of the top level. The edge noise deck loads the buffer with the ILFD's network without its core, because the core has no stable operating point for .noise.
- A calibration run counts only when it finished and wrote every figure. cal_locked = 0 then means cal_fail, a calibration that never ended, or no lock. A simulator failure, a case that raised or a missing figure ends the bench with exit 1.

The network without its core left the core's tail node floating. .op then fell back on gmin stepping, which moved the MMD's self-biased inverters in the same deck off their trip point and cut their noise from 4.70 to 0.59 mV rms (jitter_mmd from about 0.05 to 0.006 ps). A 1 GOhm resistor from that node to ground restores the direct operating point.

## Results

The injection network moves the VCO little. At tt, band 6 and 0.778 V, one 12 ns run reads 3.19189 GHz with the ILFD and 3.19136 GHz with 30 fF, and the swing is the same to 0.1 mV (the bench's vco_sweep deck cut to one run, ngspice by hand at tt, 2026-12-22). The ILFD's parasitics double the CPU of each VCO transient (4.6 against 2.1 CPU-seconds), and a network without the core costs as much (4.4 s). The 15 bank runs, which feed only the calibration's plant, are therefore cut from 12 to 8 ns, and the DCC's slews come from a run of the DCC alone, so that the divider run keeps the DCC idle as before.

Model bench, `signoff sim signoff/sarild.toml model --corner X`, 2026-12-22 (tt at 17:16, ss_hot at 17:20, ff_cold at 17:24 UTC).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| operating vctrl (V), Kvco there (MHz/V) | 0.778, 107.9 | 0.866, 114.6 | 0.896, 114.2 |
| pump up / down / offset (uA) | 99.75 / 99.99 / 25.01 | 79.11 / 79.36 / 19.87 | 125.47 / 125.71 / 31.45 |
| filter R1 (kOhm), C1 (pF), C2 (pF), R3 (kOhm), C3 (pF) | 19.89, 100.1, 2.224, 9.881, 1.378 | 23.92, 111.9, 2.497, 11.91, 1.104 | 16.59, 88.9, 1.968, 8.244, 1.239 |
| bandwidth (MHz), phase margin (deg) | 0.944, 56.8 | 0.932, 54.4 | 1.076, 59.4 |
| cal_locked (band, DAC), cold start (us) | 1 (7, 4), 137.23 | 1 (4, 4), 244.66 | 1 (8, 4), 125.92 |
| CPU (s) | 421 | 372 | 403 |

At ss_hot the bench as it was, run by hand on the same netlists and header (2026-12-22, 17:10 UTC), gave 0.869 V, 114.9 MHz/V, 0.934 MHz, 54.3 deg and 1.285 ps, and 285 CPU-seconds, so the fit moves by less than 1 % and the VCO's jitter term by 0.023 ps (0.813 to 0.790). In that run the calibration harness could not import the logic bench and wrote no result, and the bench printed cal_locked = 0 and exited with 0, as the review describes. The CPU rises by about a third because every VCO transient now simulates the extracted ILFD.

The cold start at ss_hot (244.66 us, 79 codes read) is longer than the 168.16 us of the CI run of 46af583. Every code counted at 3.192 GHz locks there, so the plant's lock margins are lower bounds (78.8 MHz below and 82.8 MHz above twice the free run), and the bench as it was reads the same margins on these netlists. The row is a stretch and is missed at every corner.
