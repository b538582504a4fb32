# ILFD lock range too narrow with 5 nH widening coils

With 5 nH widening coils and the injection gate at the buffer's 1.55 V, the code nearest 1.596 GHz did not lock at 3.192 GHz. The output period ratio was 2.0004 and the phase slipped 3.5 degrees over 50 cycles. The lock range was well under the 3.10 to 3.30 GHz of the specification.

Larger widening coils raise the impedance at the drain and source of the injection device. At the same code, 10 nH locked from 3.08 GHz to just under 3.32 GHz, and 20 nH from below 3.05 GHz to above 3.35 GHz. We use 20 nH, which brought the parasitic mode described in the ILFD parasitic-mode note.

Biasing the injection gate at vdd instead of 1.55 V also cost lock range (no lock at 3.162 GHz at the nearest code), because a stronger channel is modulated less by the same gate swing. The tracking gate bias of that note is the compromise.
