Extra DOUT pulses when CODE changes with edges in the line
===========================================================

The code_change bench passes a 200 MHz burst through one lane while CODE changes twelve times, each change 208 ps
later against the DIN edges than the one before. Its first version (38 cycles, changes 15 ns apart) ran the first
cut's vernier (slow and fast cells with a 2:1 selector per stage) on the bias of the revised VCDL, at typical
(schematic), and DOUT showed 84 edges for 76 DIN edges. Each of the first four changes (0 to 15 and back) made one
extra pulse of 145 to 159 ps, about 0.3 ns after the change, and the shortest DOUT pulse was 144.8 ps.

Cause: a stage's selector switches between two branches that hold opposite levels while an edge is in the line, so
the output takes the other branch's level at once. The pulse follows the change, not a DIN edge, which fits a
selector and rules out the bias.

Fix: the revised vernier has no selector in the signal path, and T[k] only switches a load on the stage's node. On
it the same bench at typical (schematic) gave 54 DOUT edges for 54 DIN edges, and the shortest DOUT pulse was
2394.8 ps, the 2.5 ns half period less the full-scale change.
