# Tank kick by .ic stopped the transient

The bench first started the tank with `.ic v(tp)=1.2 v(tn)=0.6`. ngspice solves the initial point with both nodes forced, so the coil, a near short at dc, carried about 0.25 A. On release the transient failed with "Timestep too small" after 51 ps, and the run of control points went on with empty results and took minutes per point.

The bench now kicks the tank with a 2 mA, 200 ps current pulse between tp and tn. Every point settles in well under the 10 ns allowed.
