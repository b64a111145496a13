Drawn cell node carries about five times its wire estimate
==========================================================

The first extracted vernier carried 16 fF of wiring on every cell node (Y), against the 2 fF that the cell's
schematic estimates. On vernier_step at typical the code-0 lane took 7.4 ns in place of 4.6 ns, so the falling
data edge left the 17.5 ns run and the bench gave no figure.

Cause: the ten node-load units, the dC pair and the tap inverter had one poly gate line each, running from the
NMOS band across the 7 um routing channel to the PMOS band. Poly over field and its fringe made up about 10 fF of
the node.

Fix: each band now has its own poly comb next to its diffusion, and the two combs meet in one metal1 strap across
the channel. The inverter's input is drawn the same way. The node fell to 10.0 to 10.2 fF (11.4 to 11.7 fF after
the cell's later resizing), which is the chain track of one cell pitch, the strap and the short combs. The
locked run of vernier_step now lasts 20 ns.

The step moves little with the node load, because it is dC x V_th / I_cell on the locked bias, but the lane is
slower than the delay line, whose schematic cell still carries 2 fF. The cell's estimate should be raised to
the extracted figure, so that the delay line and the lane keep one node context.
