VCDL block bench read an idle line, three times too slow
=========================================================

The first vcdl_block of this revision sent one REF edge into the idle line at each VCTRL and read t_D from the
first edge at each tap. It put the lock at VCTRL near 0.99 V at slow_cold, with a cell current near 160 uA, and t_D
at VCTRL = VDD - 0.5 V at 496 ps. The bias generator was sized to that, and its first form, with the control NMOS in
series with a PMOS diode of the starve unit, ran out of drain voltage near 100 uA at slow_cold (the starve PMOS
needs about 1.2 V of V_SG there). It was rebuilt as three branches: the control branch on a low-threshold PMOS diode,
and one starve finger each for VBN and VBP.

The first startup run at slow_cold then settled with VCTRL at 0.60 V and t_D at 561 ps. A line held at
VCTRL = 0.603 V and clocked at 200 MHz gave 562 ps, where the single-edge bench had read about 1.6 ns.

Cause: the single edge is not the operating condition. The bench is now clocked at 200 MHz and reads t_D from the
P1 to P2 and P9 to P10 spacings of both edges after 20 ns. Resized to it (RDEG 24 squares, floor resistor
0.35 x 560 um, C1 5 pF), vcdl_block gives the lock at 0.750 V at slow_cold and 0.553 V at fast_hot, t_D at the top
of the window 345 ps at slow_cold and at the bottom 620 ps at fast_hot. The three-branch generator was kept for its
headroom.

At VCTRL = 0 the floor current alone (3.9 uA at slow_cold) no longer carries a 200 MHz edge through the line, so
td_zero_ps reads no edge there. A starved cell passes the clock only once its ramp fits in half a period, so the
first FB edges after a start from 0 V come from a line under about 2.5 ns a stage, short of the delays at which the
harmonic block is blind.
