Transmission-gate dC switch dead at slow_cold
=============================================

The first cut of the delay cell switched dC onto the output node through a minimum transmission gate. In a
seven-cell chain of that cell on a diode-mirror bias (schematic netlist, stage delay held at 263 ps), the step
over t_D read 17.0 per mille at typical, 21.0 at fast_hot and 4.1 at slow_cold, where the rising and falling
steps were 3.4 and 1.1 ps.

Cause: at ss, 1.62 V and -40 C the NMOS and PMOS thresholds of the gate, with body effect, add to more than
the supply. Near mid-rail neither device conducts, so dC's far node stops following the output exactly where
the next stage switches. A second try with dC's far node switched to VSS and left floating when deselected
failed too, because the floating node charged through its junctions and the step at slow_cold read 0.1 and
-1.8 ps.

Fix: the channels of dC's NMOS and PMOS units are tied to SB and S, so no pass device stands between the
output node and dC. Selected, SB is low and S high, and the units invert like the node's own load.
Deselected, neither unit can invert for any output level. The select driver's NMOS is the full-swing path
from dC's far side to VSS.
