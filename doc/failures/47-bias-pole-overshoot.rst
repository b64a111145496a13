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

Fix: the last row, with one more change. The dump-node follower draws its tail current from the pump's bias, so the
pump's cut had also taken it from 16 uA to 9.6 uA. Its tail was widened to keep 16 uA, because with the follower at
half current the cp_block offset at VCTRL = 0.7 V had read -83 ps in the power-budget runs. With that, the lock
bench at typical read 4.9 % at word 64 and 5.5 % at word 80 (lock 207 ns, dither 0.36 and 0.69 ps, PSR 2.6 and 2.7
ps).

The lane filter keeps its 16 ns, but with 2.5 times the resistance and 0.75 pF and 0.49 pF of MIM (1.2 pF per rail
with the starve gates), so at the crossover the bias rails no longer see the lanes' capacitors. The pump's unit runs
at 0.6 of its former current, and the dump-node follower keeps its 16 uA with a wider tail. The step on the
schematic lanes read 10.41 ps at word 64, 1 % above the other runs. The likely cause is the smaller capacitance on
the lane rails against the cells' gate kick, which no separate run has checked.
The cost is in the lane filter's rail match. With less MIM, the starve gates' capacitance, which moves with the
corner, is a larger share of each rail, and lanebias_block reads the two rails' time constants 22 % and 21 % apart
at slow_cold and fast_hot (1.4 % at typical), against 7.8 % and 8.5 % with the former filter. The lock and step rows
still hold at the three corners, and the item stands in signoff/pending.
