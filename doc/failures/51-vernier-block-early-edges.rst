Vernier block read before the lane filters settled
==================================================

The model took its step per stage delay from vernier_block and read 9.91 and 9.84 ps at typical, against 10.28
and 10.36 ps on the lock bench (schematic, word 80), which was 0.4 to 0.5 ps of the 1 ps agreement limit.

Cause: the bench read its lane edges 10 to 17 ns after the operating point. A switching lane shifts its filtered
rails by its own kick through the 13.3 kOhm lane filter, with a 15 ns time constant, so the edges saw a bias some
4 % short of the one that the lanes hold in the whole circuit.

Fix: the locked run lasts 70 ns and reads the eleventh data period, near 60 ns. The model then read 10.17 and
10.27 ps. Its search starts from a guess that the model bench takes from the VCDL curve, and it stops within
0.05 % of the target stage delay, so the longer run costs less than the two search runs that it saves.
