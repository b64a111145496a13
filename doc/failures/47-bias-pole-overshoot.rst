Overshoot from the lanes' filter capacitors on the bias rails
=============================================================

With the harmonic block mended, the lock bench at typical still read an overshoot of 13.4 % against the 10 % of the
stability row (schematic, word 64, with the power cuts of the note on the power budget). The full-code delay rose
smoothly from 70 ps to a peak of 164 ps and settled at 155 ps, and the line's stage delay ran on for 40 ns after
VCTRL had stopped falling.

Cause: the loop's crossover sat near 11 MHz (per-cycle gain 0.34), while the VBP rail had a pole near 4.6 MHz
(AC run of the bias generator). Each lane's bias filter was 5.3 kOhm into 2.6 pF and 2.34 pF, and below about 13
MHz the bias rails saw those capacitors, two lanes' worth on the bench, beside the 1.9 pF of the VCDL's own starve
gates.

Three changes were run at typical on the lock bench, each from the same tree:

==========================================================  ==========  =======  ======  =====
Change                                                      Overshoot   Lock     Dither  PSR
==========================================================  ==========  =======  ======  =====
none                                                        13.4 %      200 ns   0.99    2.76
pump current x 0.6 (per-cycle gain about 0.2)               5.7 %       277 ns   0.81    3.13
pump current x 0.45                                         2.2 %       254 ns   1.83    3.54
pump current x 0.6, lane filter 13.3 kOhm into 1.2 pF       1.9 %       189 ns   0.46    2.41
==========================================================  ==========  =======  ======  =====

Fix: the last row. The lane filter keeps its 16 ns, but with 2.5 times the resistance and 0.75 pF and 0.49 pF of
MIM (1.2 pF per rail with the starve gates), so at the crossover the bias rails no longer see the lanes'
capacitors. The pump's unit runs at 0.6 of its former current, and the dump-node follower keeps its 16 uA with a
wider tail. The step on the schematic lanes read 10.41 ps at word 64, 1 % above the other runs, because the lane
rails now carry less capacitance against the cells' gate kick.
