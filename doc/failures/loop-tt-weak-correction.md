# Loop: ten cycles on transistors correct at half the model's rate

At tt with band 6 and DAC code 5 (loop bench, schematic) the settling run locked at 2413.5 ps against
a predicted 2407.6 ps, but the ten cycles on transistors failed the correction check. Released 0.5 ns
late of the lock point, the divider's error slope fell from 17.52 ps a cycle with the loop held to
6.99 ps a cycle, a change of 10.54 ps a cycle, where the model predicts 21.15 and the check asks for
half of it (10.58). The largest difference from the model over the ten cycles was 18.5% of the step.
Every divider cycle had its word within 0.004% and the ILFD held its phase to 0.006 VCO cycles, so the
divider chain is not the cause. vctrl rose by 61 mV, the way the error asks.

## Cause

The model was given the lpf cell's drawn values, with C3 at 0.75 pF for the filter capacitor and the
varactor node together. An AC run of the filter at the preset vctrl (0.774 V) with the VCO at band 6
as its load fits R1 19.86 kOhm, C1 101.0 pF, C2 2.25 pF, R3 9.83 kOhm and C3 1.39 pF. The same run
without the VCO fits C3 0.52 pF, so the VCO adds 0.87 pF to vctrl where the lpf cell counts on
0.25 pF. The varactor channels sit on vctrl and their gates return to the tank through 0.8 pF and to
the bias taps through 20 kOhm, so most of the gate capacitance loads vctrl below some 10 MHz.

With the loaded filter the model's slope over the ten cycles is 17.80 ps a cycle. The same waveforms
then pass, with a change of 10.54 against the 8.90 asked for, and the largest difference from the
model falls to 12.6% of the step.

## Fix

The loop bench measures the loaded filter in its own run, at the preset band and at the vctrl where
the loop settles, and fits R1, C1, C2, R3 and C3 to the pump-node impedance and the transfer to vctrl.
The model gets the loaded values. The settling run keeps the transistor filter and gives its
behavioural VCO the capacitance that the VCO adds to vctrl (loaded less bare C3), so that both runs
see the same network.

With the later complementary VCO core the bench at tt fits a loaded C3 of 1.34 pF (0.52 pF bare), and
the ten cycles pass: the slope falls from 20.45 ps a cycle held to 8.53 released, a change of 11.92
against the 8.89 asked for, with the largest difference from the model at 10.2% of the step.

## What is left

In the first run the transistor loop did not move the divider over the first two cycles and then
followed close to the model's rate, so it trailed the model by about two cycles. A scratch run of the
VCO with its buffer at tt (band 6, vctrl stepped by 20 mV at 0.837 V, against a copy held at 0.837 V)
shows part of the reason. Over the first 2 ns after the step the frequency moves by 85% of what the
static Kvco (111 MHz/V) gives, and it reaches 90% after 4 ns, 93% after 16 ns and 98% after 44 ns.
The varactor gates follow a vctrl step through their coupling capacitors and then settle back
through the 20 kOhm feeds and the tap filters, so the VCO's gain over the first cycles lies below the
static Kvco that the tuning runs measure. That belongs to the VCO's varactor bias network and is left
to its design.

The ripple on vctrl that the plot of the ten cycles shows is at twice the VCO frequency, not at the
VCO frequency (56 mV peak to peak, mostly at 6.4 GHz, over 150 to 160 ns of the held run at tt). Both
tank sides drive their varactor channels on vctrl alike, so the ripple is their common-mode product.
The ten-cycle checks pass with it present, and it is left to the VCO notes.
