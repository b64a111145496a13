PFD pulse widths differed by 22 to 25 ps in phase
==================================================

UP drove only the PMOS dummy while DN drove the wide NMOS switch, and the buffers had slow pull-ups, so in phase the
UP and DN widths differed by 22 to 25 ps. The UP pulse is now read on UPB (the signal that gates the current), the
NMOS switch was widened to match the switch gate loads, and the inverters were sized for balanced edges. pfd_block
then showed an offset of 1.4 ps at typical and -12.9 / +14.8 ps at slow_cold / fast_hot, within the 25 ps
static-offset budget. Those runs used the first, switch-in-source pump as the load. With the current-steering pump
the same bench gives -1.5, -4.7 and +6.3 ps (schematic, figures in the datasheet).
