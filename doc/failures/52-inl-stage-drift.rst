Stage steps of the INL bench ran with the rails
===============================================

The INL bench's first run read a stage-step sigma of 42 % (rising data edges) and 38 % (falling), with the steps
of every lane falling from 35 ps at stage 1 to 11 ps at stage 15, and the model's INL then reached 3.2 LSB.

Cause: the three mismatched lines ran on the VCDL's rails from the operating point, and those rails settled for
some 30 ns after the lines started switching, so each code's delay, read 5 ns after the previous one, carried the
drift.

Fix: a fourth line held at code 0 on the same rails is the reference for every delay, and the sweep starts 10 ns
later. The sigma then read 4.7 % and 4.3 % (0.46 and 0.42 ps), in line with the 0.30 to 0.50 ps of the linearity
bench, and the model's INL 0.33 LSB at worst over 1,000 samples.
