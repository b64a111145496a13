Dither of 2.8 ps from the simulator's tolerance
================================================

The first lock run at typical read dither_ps = 2.82, over the 2 ps limit, with the relative delay moving by up to
1.4 ps from one edge to the next.

A run with VCTRL held by a source and SEL held static showed no such movement, and the same run with the modulator
toggling SEL showed 2.1 to 3.3 ps again, although nothing in the circuit joins the selector to the lanes (the
supplies are ideal sources). The same run with reltol = 1e-4 gave 0.25 ps.

Cause: every co-simulation event cuts the timestep and restarts the integration. With the default reltol of 1e-3
the voltage error on a slow starved ramp is near 2 mV, which is about 0.3 ps of timing on each of the 30 starved
nodes of a lane.

Fix: the lock bench sets reltol = 1e-4, which costs about twice the run time. The other benches keep the default,
as they average several edges for each figure.
