# Loop: detector started on the wrong edge pairing

In the first placing run the pump node fell from 0.95 V to 0.19 V within 90 ns. The detector's dn
flip-flop came out of the operating point set, so the first reference edge only reset it, and from
then on each divider edge was paired with the next reference edge. The detector saw the divider
leading by 7 ns instead of lagging by 3 ns and pumped down every cycle.

Fix: hold stays high, which keeps the detector reset and the pump node at its preset, until 2 ns
after a divider edge. The next edge the detector sees is then a reference edge, and the reference is
placed 0.5 ns ahead of its lock point from the divider edges of a first run with the loop held.
