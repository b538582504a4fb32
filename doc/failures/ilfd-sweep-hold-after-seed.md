# ILFD sweep started before the divider had locked

Once the ilfd bench started its probes from the 0.1 fC seed, code 5 at ss_hot locked from the seed at 3.162, 3.192 and 3.222 GHz, and the sweep that follows then found the output not locked at 3.162 GHz, where it starts. The bench ended with exit 1 and printed no lock edge (`signoff sim signoff/sarild.toml ilfd --corner ss_hot`, 2026-12-22, twice: once with the widening coils' first shunt of 75 fF a side and once with the resistive buffer's replacement in progress).

## Cause

The sweep held its start frequency until 52 ns after the seed, the early settling of a probe, and then began to move. The probe that judged lock there, however, reads the 50 output cycles after that point, 31 ns more. Code 5 started in 35 to 38 ns and was still pulling in when the sweep began, so the first window of the sweep slipped.

## Fix

The sweep now holds its start frequency for exactly as long as the probe that judged lock there ran, settling and judged cycles together (`Bench.sweep`). The next run at ss_hot swept code 5 from 3.162 GHz to both sweep ends (3.061 and 3.338 GHz).
