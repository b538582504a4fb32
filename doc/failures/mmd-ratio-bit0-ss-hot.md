# MMD: a falling ratio bit 0 taken one cycle late at ss_hot

## Failure

At ss_hot the loop bench's held run read divider cycles that matched none of the logic's word
sequences (see "Loop: divider takes wrong words at ss_hot"). The wrong cycles were exactly those
where ratio bit 0 fell: 15 to 18 read 19, and 15 to 16 or 17 to 16 read 17.

## Cause

Bits 0 to 3 of the ratio register were static flip-flops clocked by the rising edge of mo1, the
first cell's modulus output. The first cell reads p0 in the input cycle right after that edge. In a
deck run by hand at ss_hot (CML2CMOS from a sine source, the word through kit buf_2 cells, the word
changed 2.6 ns after a divider edge) p0 fell about 260 ps after mo1 rose. The first cell's clocked
AOI stage had by then evaluated with the old bit, and it could not precharge again before the next
input edge, so the cell swallowed a cycle that the new word did not ask for. At tt and ff_cold the loop
bench had locked with the flip-flop.

## Fix

Bit 0 now passes a latch that is transparent while mo1 is low and holds while mo1 is high
(mmd_latch in spice/mmd.spice). The word is settled long before mo1 rises (the loop writes it on
the reference's falling edge, 2.5 to 3.8 ns after a divider edge), so p0 already carries the new bit
when the first cell reads it, and it cannot change while the cell reads it. The other bits keep
their flip-flops, since the cells that read them decide two to eight input cycles later.

The same hand-run deck then read every cycle right at ss_hot with the word changed 2.6 and 8.0 ns
after a divider edge, and at ss, 1.71 V, -40 C with 2.6 ns. The mmd bench now drives the loop's own
words (the reset word and 20 MASH words) with the loop's timing, and reads no period error at tt,
ss_hot and ff_cold (mmd bench, schematic, `signoff sim signoff/sarild.toml mmd --corner CORNER`,
2026-12-21). The loop bench then locked at ss_hot (locked 1, step_error_pct 13.06, loop bench,
schematic, 2026-12-21).

## Side effect: the operating point

With a transparent latch, a ratio word with bit 0 low reaches p0 at the operating point. The mmd
bench and the model bench start the ILFD or the sine source balanced, so CML2CMOS sits mid-rail, and
every TSPC stage of the chain conducts at once. A cell with p low then closes an odd ring
(next q = not q), and ngspice's ramped operating point ran for over 13 CPU-minutes without settling
at ss_hot. With the flip-flop the same decks settled, since p0 there is a stored bit and not the word. Both
benches now hold the divider's input low through a switch until 0.5 ns. The loop's placing deck
reached its operating point without it: at ss_hot in the loop bench, and at tt and ff_cold in runs
by hand of that deck to 1 ns (9 and 16 CPU-seconds).

## Bench fault found on the way: two ratio bits left floating

The mmd bench's speed deck tied ratio bits 3 and 2 to a node written `{vdd}`. In an instance's node
list ngspice reads that as a node name, not the supply parameter, so both bits floated (ngspice
warned of a singular matrix at node {vdd}) and the speed figure was read at no defined ratio. The
deck now ties them to the divider's supply, and the same input hold as the divider deck was added.
Run by hand at ss_hot with the bits tied, ratio 12 divides at 1.6 and 2.0 GHz, gives no output edge
at 2.1 and 2.4 GHz, and divides by 18 at 3.2 GHz, so the bench's mmd_max_input_ghz of 2.00 at ss_hot
(mmd bench, schematic, 2026-12-21) is the divider's own limit, 25 % above its 1.596 GHz input.
