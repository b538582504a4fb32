# The loop bench's transistor runs started off lock

## What failed

The third review (E12) read the loop bench's held run at tt: the pump node started at the vctrl
where the fitted tuning points reach 3.192 GHz (0.762 V), but held there the divider drifted about
20 ps a cycle, a VCO some 6 MHz slow. The CI run of ec77836 printed held slopes of 23.0, 15.9 and
26.3 ps a cycle at tt, ss_hot and ff_cold, larger than the model's own step response (-18.5, -14.3
and -21.5 ps a cycle), so the ten released cycles were judged beneath the drift rather than from
lock.

## Cause

The tuning points are read over 4 to 9 ns after the VCO starts from its operating point. A
400 ns run of the same deck at tt and 0.7619 V (by hand, 2026-12-22, the loop bench's fit deck
run longer) read 3.1910 GHz at 4 to 14 ns, 3.1868 GHz at 94 to 104 ns, 3.1838 GHz at 194 to 204 ns
and 3.1822 GHz at 384 to 394 ns, still falling. The tail gate, the tail node and vctrl held within
a millivolt over the run, so the drift is inside the tank's bias; the top varactor tap's filter
(60 kohm and 3 pF, 180 ns) and the varactor gate feeds (20 kohm) are the candidates, not yet
traced. The held run's frequency over its last 50 ILFD cycles (3.1831 GHz at tt) was therefore 9
MHz under the tuning points' figure.

## Fix

A probe run at the tuning points' vctrl reads the VCO's mean frequency over the window that the ten
cycles will take, and the held and released runs start at the vctrl that puts it on 3.192 GHz with
the fitted Kvco. The held slope is printed and lock fails above 5 ps a cycle. The first run of this
form (`signoff sim signoff/sarild.toml loop`, 2026-12-22, held and released runs one after the
other) started at 0.8269, 0.9262 and 0.8894 V and held slopes of -0.12, -0.13 and -1.54 ps a cycle,
and locked at every corner. The extra run cost 7 to 11 CPU-minutes a corner and made the ss_hot
bench take 28 minutes of wall time there. A form that ran the held run and the ten cycles side by
side, placing the ten cycles from the probe run, was tried the same day: it placed them within 6
and 13 ps at tt and ff_cold, but at ss_hot the divider chain's first edge came 2.5 ns earlier at
the new vctrl than in the probe run, so the first MASH word fell on another cycle, the ten cycles
had to run again from the held run's placement, and the bench took 37 minutes and 3019 CPU-seconds.
The held run and the ten cycles therefore run one after the other.

The probe run was later taken out. The start vctrl now comes from the held deck's own first 14 ns at
the fitted voltage, with the varactor taps and gates held at their settled averages for the first
5 ns, because the taps drift for about 400 ns after a cold start (vco-varactor-taps-at-start.md).
