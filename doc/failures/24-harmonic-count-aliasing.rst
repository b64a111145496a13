Transition count blind to the longest harmonics
================================================

The harmonic block samples taps 1 to 9 on RREF and forces UP while it sees more than two transitions. Worked
through for each harmonic lock, N_eff x t_D = m periods with N_eff = 9.5, the count is 3 to 8 for m = 2 to 7, but
only 2 for m = 8 and m = 11, and 0 or 1 for m = 9, 10 and m = 19, 20. At those lengths the taps sample nearly the
same phase of the reference, because t_D is close to a whole period. With VCTRL at 0 the first cut's line was far
slower than that (no edge in 190 ns at slow_cold), so a loop starting there would pass such a harmonic first and
could stop on it.

Fix: a poly resistor draws a floor current from the bias generator's control diode (3.9 uA of cell current at
slow_cold, 17.9 uA at fast_hot, from vcdl_block), so the bias never collapses. A starved cell passes the 200 MHz clock
only once its ramp fits in half a period, so the first FB edges after a start from 0 V come from a stage under
about 2.5 ns, m under 4.8, where every harmonic shows more than two transitions. The startup bench shows the whole
start at each corner. vcdl_block still holds t_D at VCTRL = 0.5 V at 620 ps at fast_hot, over the 600 ps limit.
