Vernier cell at M = 5 stopped tracking the VCDL
================================================

The first cell study scaled the vernier cells to five times the VCDL current with the same switch devices. Above
VCTRL = 1.0 V the vernier cell stopped speeding up (about 157 ps, switch-limited) while the VCDL stage, still
starve-limited, kept falling, so the step no longer followed t_D. Cell study runs at typical, schematic.

Cause: the switch devices set the current of the heavily driven vernier cell, so its delay held an uncontrolled
part that the VCDL stage did not have.

Fix: the VCDL stage is now the vernier fast cell itself (M = 1) with C_X on both nodes. Both cells then follow one
I(V) curve and their delays differ by capacitance alone.
