# Loop: lock point predicted from the static pump currents

The first settling run judged against a predicted lock point took the pump's static currents, which
put the lock point at the offset sink's charge over the up current (12.52 uA over 100.28 uA of a 10 ns
cycle, 1248 ps at tt). The settling run settled at 856 ps, 390 ps away, and read unlocked with a
model agreement of 79%.

The static currents leave out the charge that the pump's switches and mirror gates add in each
pulse. The pump's own charge per cycle, taken from a short transient of the detector and pump with
the divider late by 0.6, 1.5 and 2.4 ns, is a straight line within 0.25% with a slope of 105.2 uA
and a zero at 858.5 ps. That matches the settling run's 865 ps and the pfdcp bench's 865 ps.

Fix: the loop bench takes the lock point and the pump's gain from that line. The model gets the
gain as its up current and an effective offset current (9.15 uA at tt) that gives the same lock
point. The static currents are still printed beside them.

With the later pump (25 uA offset sink) the pump run was first taken at the held run's vctrl (0.709
V at tt), 65 mV below where the loop settles. The predicted lock point (2393 ps) then lay 20 ps from
the settled one (2414 ps), and the run read unlocked by 5 ps. The pump is now measured at the
settling run's preset, where the prediction is 2408 ps.
