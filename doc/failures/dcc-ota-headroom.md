# DCC: OTA input pair in triode gave a duty error

A version of the loop compared the average of (out + vdd) / 2 with a 3/4 vdd reference, on an NMOS pair in strong inversion with a PMOS mirror load. It settled at a crossing duty of 49.3 % and an average of 48.5 %, with the detector 14 mV below the reference.

## Cause

The PMOS mirror needed 1.15 V of source-gate voltage, so its diode node sat near 0.65 V while the common source of the pair sat near 0.45 V. The reference side of the pair ran in triode, and the OTA gain fell to about 25. With the output resting near 0.93 V, set by the delay stage, the imbalance against the 0.65 V diode node appeared as a systematic input offset.

## Fix

The detector now averages out alone against vdd/2, and the pair is wide and long (16 um by 2 um) in moderate inversion, so its common source sits near 0.3 V and both halves stay saturated. The tail was lowered to 20 uA and the integrating capacitor set to 4.2 pF to keep the crossover below the 10 ns detector pole.
