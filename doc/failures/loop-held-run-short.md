# Loop bench: the held run ended before the tenth released cycle

## Failure

The loop bench failed at ff_cold with "the held run ends before the last released cycle", in the
local CI run of 8e612ee (2026-12-22) and, by the count of runs without a value, in the landing CI
of 397c8cc. tt passed with little to spare.

## Cause

The held run, which places the reference and gives each released divider edge its held twin, ran
for a fixed 190 ns. The word latency of the pipelined logic (three reference cycles) holds the
loop three cycles longer, and release moved to 90.4, 96.8 and 95.4 ns at tt, ss_hot and ff_cold.
The ten-cycle run then stops at release plus eleven cycles, 200 to 207 ns, past the end of the
held run.

## Fix

The held run lasts 225 ns, and the bench stops with an error before the ten-cycle run when the
release leaves less than one reference cycle of the held run beyond its stop.
