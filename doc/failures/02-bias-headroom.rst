Bias mirror and switches limited the slow_cold lock window
============================================================

With 12/1 PMOS starve devices, VBP fell to 0.1 V and the loaded VCDL could not go below 625 ps at slow_cold, far
above the 470 ps that the lock window needs at VDD - 0.5 V. With wider PMOS the floor moved to 486 ps, now set by
the switch devices. Cell study runs at slow_cold, schematic.

Cause: the PMOS diode of the bias generator ran out of headroom at 1.62 V and -40 C, and then the 1/0.15 and
2/0.15 switches limited the cell current.

Fix: starve devices of 4/0.5 (NMOS) and 24/0.5 (PMOS), a VCTRL device of three starve units, and switches of
2/0.15 and 4/0.15. vcdl_block now gives 344 ps at VDD - 0.5 V at slow_cold.
