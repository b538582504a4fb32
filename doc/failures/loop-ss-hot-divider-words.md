# Loop: divider takes wrong words at ss_hot

At ss_hot (band 4, DAC code 6, loop bench, schematic) the held run that places the reference stopped
the bench. Its divider cycles read 16, 16, 16, 15, 15, 15, 19, 15, 17, 15, 17, 17 where the logic's
words from the cleared MASH are 15, 15, 18, 15, 16, 15, 17, 16, 16, 15, 17, 15, so no word sequence
matches them. Every cycle was still a whole number of ILFD periods (within 0.03 of a period), the ILFD
halved the VCO exactly (period ratio 2.00000, drift 0.02 degrees), and the VCO, pump and filter fits
were all measured, so the divider counts cleanly but takes wrong words.

The wrong cycles are exactly those whose word has bit 0 low after a word with bit 0 high (15 to 18
read 19, 15 to 16 and 17 to 16 read 17), while 16 after 16 and every rise of bit 0 read correctly.
So a falling ratio0 reaches the divider too late at this corner.

The reference's falling edge, which writes the word, came 5.0 to 6.8 ns before the divider edges of
the first run. A second held run with the reference moved so that the divider edges came 6.2 to
9.0 ns after that falling edge gave the same cycle lengths. The fault is therefore not the held run's
arbitrary phase. That range covers the locked loop (about 6.2 to 8.6 ns with the MASH's excursions),
so the locked loop would take the same wrong words.

The cause is expected in the ratio path at ss_hot (kit buffers, the MMD's ratio inputs and the cell
that takes bit 0), and it was not traced further here. The MMD bench's recorded run read no period
error at ss_hot with a changing word, so the word timing of the two benches should be compared first.
The loop bench has no fix for this, and the loop stays unjudged at ss_hot until the divider takes its
words there.

## Resolution

The cause was the ratio register's bit 0, which at ss_hot reached the first 2/3 cell after it had
evaluated. Bit 0 now passes a latch (see "MMD: a falling ratio bit 0 taken one cycle late at
ss_hot"). The loop bench then locked at ss_hot: the ten cycles on transistors followed the logic's
words with a largest deviation of 0.0035 % from word times the ILFD period, and step_error_pct was
13.06 (loop bench, schematic, `signoff sim signoff/sarild.toml loop --corner ss_hot`, 2026-12-21).
A divider whose clean edges fit no word sequence now fails lock with its figures printed, where it
stopped the bench before.
