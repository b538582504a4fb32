# Logic: the full DAC pass kept the first run of three codes

When the run through the predicted code was no window, the sweep passed over the codes from 0 and stopped at the first run of three codes that read within 1 of each other. Codes that do not lock run free at their own frequencies, and three of them can read alike. In the unlocked_run case codes 0 to 2 never lock and run free at 1620 MHz (a count of 259.2, above the aim), while the locked window at the first trial band is codes 3 to 7. The RTL before the fix took codes 0 to 2 as band 7's window, read band 7 as above the aim, searched down to band 15 and kept DAC code 1, where the ILFD never locks. This was run as `python -m benches.logic unlocked_run` on a copy of the tree with the RTL of commit 6148647, on 2026-12-22.

The full pass now reads all 16 codes and keeps the longest run (best_low, best_high, best_min and best_max in rtl/cal.sv). At the end of the pass the longest run takes the place of the last one, and one more state (S_LONGEST) lets the registered distance flags follow it. With the fix the case keeps band 7 and DAC code 5 and locks. A full pass now always takes 16 counts, about 45 us.
