# Model: spread depth paired each period with the next word

`spread_depth_pct` divided the word of cycle k+1 by the divider period of cycle k, while the loop model places word k in period k (the spread profile's `mean_frequency` already paired them that way). At every triangle corner the pairing put a one-cycle error into the frequency, so the depth read 0.5041 % at tt instead of about 0.5044 % (model bench at tt, 2026-12-21, by hand, read from its words and edges).

The function now pairs word k with period k and raises when there are fewer words than periods. tests/test_jitter.py holds a case whose words alternate 32 and 33 with periods that follow them exactly: the right pairing reads 0 % and the old one about 3 %.
