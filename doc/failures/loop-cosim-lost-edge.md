# A VCO edge lost in d_cosim at ss_hot

## Failure

CI on commit 397c8cc failed the loop bench at ss_hot with "corrected error jumps 627 ps (edge
miscounted)" in the settling run, so lock_corners and model_agreement had no value there. The run
at tt and ff_cold passed. Rerun by hand (`signoff sim signoff/sarild.toml loop --corner ss_hot`,
2026-12-21) it failed the same way, at the divider cycle that starts at 1543.681 ns, 146 cycles
after release.

## Cause

With vco_d added to the VCD, that cycle holds 16 VCO edges while the ratio bus reads 15 from
1536.187 ns to 1546.187 ns, and every other cycle of the run matches its word. The fourth VCO edge
of the cycle came 1 ps after the reference's falling edge at 1546.186 ns, the edge on which the
logic changes ratio, and the behavioural MMD inside Icarus did not count it (a $display in a copy
of the wrapper showed the count one short after that edge). The MASH words are right: the words
read at every divider cycle agree with sarild/mash.py bit for bit.

d_cosim keeps the input changes of one analog step in a queue. When one of them makes the
co-simulator change an output, it cuts the step short and drops the rest of the queue, which the
shortened step is expected to deliver again. An input that an adc_bridge makes from an analog
crossing does come again; the VCO's d_osc output is a digital event and does not. The pipelined
MASH of 397c8cc starts the run three reference cycles later, which moved the loop's trajectory onto
this case. The transistor MMD of the ten-cycle run counts its input whatever the reference does, so
the loss belongs to the bench.

Moving the VCO's input 2 ps later with a d_buffer lost the same edge, and a d_cosim delay of 2 ps
lost one in another cycle (cycle 60). A short test with two adc_bridge inputs sliding past each
other in 0.5 ps steps (3 us, 3000 edges) lost none.

## Fix

The VCO reaches d_cosim through a dac_bridge with 10 ps edges and an adc_bridge, so every input of
d_cosim is an analog crossing. The behavioural MMD's delay is shortened by the 6 ps that the pair
adds. The same ss_hot deck with this change counted every cycle to 1.6 us (run by hand,
2026-12-21), and the VCO edge that was lost came 4 ps after the reference edge there. A miscount
still fails the settling run, and its message now names a VCO edge within 2 ps of a reference edge
when there is one.
