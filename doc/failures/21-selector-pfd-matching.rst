Matching lost in the selector and the PFD
==========================================

Tap-9 path of the selector 11 ps early
---------------------------------------

To give the tap-9 path the same pull-up as the tap-10 and reference paths, the selector's tap-9 term was
duplicated, so every selected edge turns on two PMOS of a four-input NAND. tapmux_block at typical then read the
tap-9 rising delay 11.3 ps shorter than the reference path, and tap 10 within 0.3 ps.

Cause: the tap-9 terms drove the transistor of the NMOS stack next to the output, so a tap-9 edge charged the
output node alone, while a tap-10 edge, like the reference edge, also charged the stack's first inner node through
the transistor above it.

Fix: a second NMOS stack with the inputs in mirrored order is placed in parallel, in the selector and in the
reference path alike. Either selection now charges exactly one inner node. tapmux_block at typical reads tap 9 at
-0.33 ps and tap 10 at +0.29 ps against the reference path.

Forcing gates in the PFD output paths
-------------------------------------

The harmonic block first acted on the PFD outputs: UP and DNB through NOR2 stages that the force signal held, UPB
and DN through NAND2 stages that its complement held. pfd_block at typical then read an in-phase offset of 44.8 ps
(DN pulse longer than UP), against -1.5 ps before.

Cause: UPB and DN gate the two pump currents and enter on opposite edges, UPB on the fall of qb_up and DN on the
rise of q_dn. The first-cut inverters had been sized for equal rise and fall. A NAND2 in their place rises through
one PMOS with two PMOS drains on its output and falls through two series NMOS, so the start and the end of each
pulse moved by different amounts, twice over.

Fix: the output buffers are back to the first cut's inverters. The force acts through the DN flop's reset instead:
while the samples show a harmonic, the DN flop is held clear, so the UP flop is set on every RREF edge and never
reset. The UP flop's reset passes an identical NOR2 with its second input tied low. pfd_block at typical reads
-1.7 ps in phase and a reset pulse of 394 ps, and with taps at twice the fundamental stage delay UP is on for 91% of
the time and DN never.
