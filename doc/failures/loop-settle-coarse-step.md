# Loop: 50 ps step gives Icarus time reversals over 20 ps

To cut CPU time, the settling run was tried at tt with a 50 ps largest step instead of 12.5 ps (50 steps of the 1.6 GHz divider input). It took 4.3 CPU-minutes for 5 us against 11.8 at 12.5 ps, and it settled in 1.311 us against 1.321 us with the static offset 0.5 ps apart. But 11 of its 87 Icarus time reversals were over 20 ps (36 ps at most). A reversal that large can move a counted VCO edge by more than the lock window, so the run fails.

The step stays at 12.5 ps, and the run is shortened to what settling and the 50 judged cycles need.
