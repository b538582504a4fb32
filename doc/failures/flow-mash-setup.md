# Flow: MASH adders missed setup at the slow corner

The first run of the stock flow (flat synthesis, the platform's full-adder map, MASH as first written) ended CTS with a worst setup slack of -5.0 ns at ss, 100 C, 1.60 V with the 5% derate. Two of the three worst groups were the modulator's: the third accumulator (acc3, -5.4 ns at placement) and the divider word (ratio, -5.4 ns on its half cycle). In one cycle the old RTL chained the spread subtraction (a 25-bit compare and subtract), then three 20-bit adders, each adding the new sum of the stage before it. The ratio register, on the falling edge, then added the whole part of the same subtraction to the offset.

rtl/mash3.sv now adds the registered sum of the stage before, so that each cycle holds one adder. Stage k runs k-1 cycles behind the first, and carry delay registers line the three carries up again before the noise cancellation. The offset equals the unpipelined one two cycles later, bit for bit and from the cleared state too, because every register clears together. In rtl/sarild_ctrl.sv the whole part goes through two registers to match, so the divider word is the old one two reference cycles late.

- tests/test_mash.py compares the module with sarild/mash.py after a latency of two cycles, and checks that the first two offsets are 0.
- The logic bench's mash case and tests/test_mash_ctrl.py find the first word by search and needed no change. `signoff sim signoff/sarild.toml logic` passed all 16 cases after the change (by hand, 2026-12-21).

After the change, the modulator met setup at placement (acc1 +0.20 ns, the other stages more) and the ratio path was within 0.1 ns, which the flow's own repair closed.
