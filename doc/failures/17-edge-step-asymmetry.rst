Rising and falling steps unequal
================================

A dC pair of an NMOS at L = 0.15 um and a PMOS at L = 0.35 um gave rising and falling steps in a ratio of
1.30 at typical in the seven-cell chain (schematic netlist). With equal low-threshold units the ratio was
1.10 at typical but 1.55 at slow_cold.

Cause: the step on a rising node comes mostly from the PMOS unit and on a falling node from the NMOS unit.
Unequal gate areas, or thresholds that move apart over the corners as the low-threshold PMOS does at
-40 C, make the switched charge differ between the two edges.

Fix: dC and the node load are built from one standard-threshold unit, an NMOS and a PMOS of 0.42/0.3 um each,
and the starve devices are wide enough to stay saturated. The chain then gives rising over falling steps of
1.007 at typical, 1.002 at slow_cold and 0.965 at fast_hot.
