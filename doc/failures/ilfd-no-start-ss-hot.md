# ILFD does not start or lock at ss_hot

At ss_hot the ILFD oscillates only at codes 11 to 15. From code 0 to 10 (vtune 0.69 V down to 0.39 V) the kick rings down, and under injection at code 11 the output follows the input at 3.16 GHz instead of dividing it. At tt every code except code 0 starts.

## Cause

The injection device sits in series with the varactors, and its gate is biased from vtune by the PMOS follower. At ss_hot the follower shifts vtune by only 0.77 V, which is the threshold of the injection device with its source at 0.69 V, so the device is barely on (gds 1.2 mS against 7.2 mS at tt, code 0). Its resistance takes the Q of the varactor branch. A small-signal admittance run across ta and tb gives the net conductance at resonance:

| Netlist | ss_hot code 0 | ss_hot code 4 | tt code 0 | ff_cold code 0 |
|---|---|---|---|---|
| committed | +4.5 mS | +5.3 mS | +0.3 mS | -2.5 mS |
| follower 20 um to 1.5 um | +1.6 mS | +0.6 mS | | |
| and tail 1.8 mA to 2.4 mA | +1.1 mS | +0.2 mS | | |
| and injection device 40 um to 120 um | -0.3 mS | -0.7 mS | -2.1 mS | -4.0 mS |

A positive value is a net loss. Note that tt code 0 is also lossy in small signal. The first cut of the bench showed it running only because vtune sagged during start-up. With vtune held at its settled 0.72 V, code 0 at tt swings 0.11 V after 40 ns and the bench counts it as dead.

## What was tried

With all three changes the ILFD started at every code at ss_hot, but it no longer locked there. At code 8, whose free-running frequency was 1.5806 GHz, an input of 3.162 GHz (0.4 MHz away at the output) still slipped 15 degrees over 50 cycles. With the follower at 4 um, a 60 um injection device and the original tail, code 9 slipped 2.3 degrees at 3.162 GHz and code 10 did not lock 20 MHz (output) below its free-running frequency. At tt the narrow follower with the 120 um device compressed the tuning to 1.575 to 1.72 GHz over codes 0 to 12, even with the original tail.

The lock range needs the injection device near its threshold, where the gate swing modulates it most, and the start-up needs it well on. A follower whose shift tracks the threshold of the NMOS injection device across corners would give both, and this is the next step. The swing of the VCO buffer at ss_hot was not checked. The committed netlist is kept until then.
