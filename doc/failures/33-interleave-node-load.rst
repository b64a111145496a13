Interleaved vernier row raised the node load by a third
========================================================

The first interleaved drawing of the vernier row shared one load block between the two stages of a pair and combed
the second stage's load units from the outer side of each band, beyond the diffusion. Magic's extraction
(``signoff extract``) gave 15.4 to 15.7 fF of wiring on every stage node, against 11.4 to 11.7 fF in the row that
placed the stages one after the other. Drawn with the units of the two stages alternating one by one, the nodes
carried 16.1 to 17.1 fF.

Cause: each stage's poly combs ran the whole 17 um block in both bands, twice their old length. The outer combs
crossed every rail strap of the block and sat in the n-well, and each comb passed the end caps of the other
stage's gates, which coupled the two nodes of a pair by 2.0 fF.

Fix: a pair's block now holds half the first stage's units at each end and the second stage's units in the middle
(ABBA), with one dC slot either side of the middle group. All combs lie on the channel side and each covers only
one stage's run of gates. The run at the block's left end comes from the first stage's tap inverter, and every
other run has a strap across the channel to its node. The second cell of a pair keeps its inverter next to the
block, so the first node's track ends there. In the signoff run of signoff/vernier.toml the nodes carry 12.9 fF
(odd stages) and 13.4 fF (even stages).
