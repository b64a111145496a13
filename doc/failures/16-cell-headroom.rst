Starved stack out of headroom at slow_cold
==========================================

With a standard-threshold inverter pair between the starve devices, the seven-cell chain (schematic netlist)
needed 159 to 190 uA per cell at slow_cold to reach a 263 ps stage delay, against 113 uA at typical. VBP fell
to 0.17 V, the PMOS starve device left saturation, and the fit of cell delay against 1/I gave an uncontrolled
part of about 160 ps at slow_cold, 60% of the cell delay.

Cause: at 1.62 V and -40 C the PMOS starve device and the PMOS of the inverter each need more than 1 V of
gate drive, so the output only starts to rise once the input has fallen near VSS, on the slow tail of the
previous edge.

Fix: the inverter pair is low-threshold (pfet_01v8_lvt at L = 0.35 um, nfet_01v8_lvt), and the starve
devices are doubled to 24/0.5 um (PMOS) and 8/0.5 um (NMOS), so each needs less saturation voltage. The
cell now locks at 75 uA at slow_cold and 74 uA at typical.
