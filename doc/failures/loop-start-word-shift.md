# Loop: ten-cycle run started one ILFD period late

At tt with band 6 and DAC code 5 the ten cycles on transistors started 3535 ps late, where the held
run had placed the reference for 2908 ps (the lock point plus 0.5 ns). The 627 ps between them is
one ILFD period. Moving the reference by 11 ns against the held run moved the logic's register
writes, and the first MASH word reached the divider one cycle earlier than in the held run. The
step was then 1.13 ns instead of 0.5 ns, and the model agreement, taken as a share of 0.5 ns, read
30%.

Fix: the bench measures the start of the ten-cycle run and, when it misses by more than a quarter
of an ILFD period, repeats the run once with the reference moved by the miss. The comparison with
the held run pairs ILFD edges, so it does not depend on the words.
