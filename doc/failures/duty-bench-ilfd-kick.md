# Duty bench: the ILFD started by a kick

The duty bench runs the VCO, its buffer and the ILFD at their preset codes into CML2CMOS and the DCC, and fails unless the ILFD halves the VCO exactly over the judged window. Until now it started the ILFD with a 1.5 pC kick on one tank node (ikick_ilfd), the same start that the third review's finding E11 removed from the ilfd bench's lock probes. A kick that large starts the divide-by-2 mode at once, so the bench's lock check could pass for a code that would not start at power-up.

## Fix

The ILFD now starts from the ilfd bench's 0.1 fC differential seed at 2 ns (seed in sarild/ilfd.py), under injection from the VCO, which still gets its own kick because the bench does not judge the VCO's start. At ss_hot the ILFD then reaches full swing at about 30 ns instead of within the first 10 ns.

With the run unchanged otherwise (DCC released at 20 ns, stop at 270 ns), 4 of the ten ss_hot mismatch samples failed the settling rule, for example "duty still moves: 51.19 % then 50.92 % over the last two windows of 50 cycles" (`signoff sim --out /tmp/dutyseed/ss_hot signoff/sarild.toml duty --corner ss_hot`, 2026-12-23). The corrector's control node dipped while the ILFD's swing was still growing and then overshot, and its tail had not settled by 270 ns. A release at 30 ns or 40 ns alone still left 3 and 2 samples failing.

The bench now releases the DCC at 40 ns and stops at 320 ns. The ten ss_hot samples then read 50.44 to 50.83 % (47.87 to 49.62 % at the DCC input) and settled into the band 117 to 135 ns after the start, at 106 to 117 CPU-seconds a sample (run of 2026-12-23 on a copy of the tree with these two settings, 02:27 UTC). A release at 30 ns with the same stop read 50.44 to 50.84 %. The longer run costs about 15 % more CPU time than the 270 ns run.
