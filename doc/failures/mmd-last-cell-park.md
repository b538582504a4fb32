# MMD: bypassed last cell parked in the wrong state

With ratio4 low the fourth cell is bypassed and the third cell sees its modulus input held high. The first cut cleared both flip-flops of the fourth cell while it was bypassed. In the cycle-level model every step from a ratio in 8 to 15 to one in 24 to 31 gave a first period 8 input cycles short (for example 23 in place of 31). Steps between 12 and 20, the range the loop uses, were correct.

## Cause

The fourth cell takes its swallow decision about eight input cycles after the output edge, at the edge that ends its own mo pulse. A cleared cell has no mo pulse pending, so in the first period after release it counted only 16 and skipped its swallow.

## Fix

While bypassed, the cell is now parked at q = 0 and mo = 1, the state it holds just after its modulus window. The third cell then reads a high modulus input through mo4 itself, so the OR gate on that path is gone, and the first period after release already includes the fourth cell's swallow. The model gave no wrong period over 3000 random ratios from 0 to 31, and it recovers from any start state within three output periods.
