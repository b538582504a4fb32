# Logic: the divider word's integer part one cycle ahead of the MASH

With spreading on, the divider word was off by one at each turn of the triangle through zero. The spread_words case of the logic bench found 5 of 8288 words wrong on the RTL before the fix, the first at the first step of spreading (15 where sarild/mash.py gives 16), and the spread_switched case found 7 of 10590. Both were run as `python -m benches.logic spread_words spread_switched` on a copy of the tree with the RTL of commit 6148647, on 2026-12-22.

mash3 registers its offset three rising edges after the spread word takes a fraction: the first accumulator, the carry delays and the offset register that was added for the slow corner (doc/failures/flow-mash-setup.md). The integer part followed the spread word through only two registers, so it came from the next cycle's spread word. Without spreading the integer part never moves and the error does not show, which is why the mash case and tests/test_mash_ctrl.py passed. With spreading the spread word borrows from ratio_int each time the offset leaves zero (16.0 to 15.99) and returns to it, and each time one word took the new integer part with the old MASH offset. That is a 625 ps phase step twice a triangle period and at every switch of spread_en.

The integer part now passes three registers in rtl/sarild_ctrl.sv. sarild/mash.py has the triangle (Triangle) and the whole spread word (spread_words) as the reference, and the two spread_words cases compare every word with it from the end of the calibration through two triangle periods, one with spread_en switched off and on again mid-run.
