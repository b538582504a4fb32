# DCC: starved pull-up with its gate at vdd/2 gave no output

The first delay stage starved its pull-up with a PMOS whose gate sat at the vdd/2 reference, meant to give a fixed rising edge near the middle of the controlled falling edge. At the typical corner the stage output never rose above about 0.9 V, and the DCC output stayed at one level for the first 200 ns. Its pull-down, a single 1 um starved NMOS in series with a 1 um switch, could not pull the node below about 0.5 V either with vctl under 0.9 V.

## Cause

The PMOS threshold of pfet_01v8 is near 1 V, so a gate drive of 0.9 V leaves the starving device in subthreshold. The NMOS path was too narrow for a 625 ps period.

## Fix

The fixed pull-up is now a 1 um PMOS with its gate at vss, and the controlled pull-down is a 2 um switch above a 2 um, 0.5 um long device on vctl, with a small device on vdd beside it so that the stage keeps switching when vctl is low. At the typical corner the open-loop output duty then runs from 24 % (vctl at 0 V) to 63 % (vctl at vdd) and crosses 50 % near vctl = 0.95 V.
