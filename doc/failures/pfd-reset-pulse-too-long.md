# PFD: reset pulse of 373 ps

The first cut had two inverters with 0.5 um channels after the reset gate, and the up and dn pulses at zero offset were 373 ps wide. The flops, the output stage and the two reset gates already give about 250 ps, because every stage of the loop from the later input edge back to the flops is in the path.

The delay pair was removed and the reset gate drives the flops directly. The reset pulse is now 246 ps at tt, and the bench still finds no dead zone down to 2 ps.
