Word 128 and the drawn lanes' supply shift
==========================================

Word 128 was set to bring the drawn lanes' step below 10.5 ps at typical and slow devices, 1.98 V and -40 C, where
word 80 read 10.64 ps in closed loop on the tree before commit 03e0428 (Deskew Delay: Drawn Lanes at Corners,
section 2). It holds the step rows at every corner run by ``make drawn`` (9.585 to 10.495 ps on a held bias, 9.603 to 10.421 ps
in closed loop, run of commit 30cb40d).

The supply_drawn bench, run again with word.inc at 80 on the same circuit and layout (commit e266f09), read 6.28 ps
at typical, 8.01 ps at slow_cold and 5.93 ps at fast_hot, against 5.52, 10.61 and 6.13 ps at word 128. Taken at face
value, word 128 raised a listed miss by over a tenth at slow_cold (32 %) and took fast_hot over 6 ps, which would
make it a failed attempt at the step rows.

Cause: the bench, not the word. Its 185 MHz data meets the ripple's phases about 0.54 ns apart, and the word moves
the lanes' latency, and with it those phases. Run with the ripple started at 130 ns and 135, 270 and 405 ps later
(supply_drawn with ``--at t_ripple``: word 128 on commit f4f6a8f, word 80 on commit e266f09, the same circuit and
layout), one start's shift against the next differs by up to 4.9 ps:

==========  ===========================  ===========================
Corner      word 80, four starts (ps)    word 128, four starts (ps)
==========  ===========================  ===========================
typical     6.28, 5.82, 8.33, 6.06       5.52, 7.99, 6.28, 6.55
slow_cold   8.01, 11.00, 6.11, 9.15      10.61, 6.64, 8.62, 7.48
fast_hot    5.93, 6.33, 5.68, 3.60       6.13, 5.76, 4.04, 5.02
==========  ===========================  ===========================

The largest of the four is 8.33 against 7.99 ps at typical, 11.00 against 10.61 ps at slow_cold and 6.33 against
6.13 ps at fast_hot: word 128 does not raise the miss at any corner, and the single start of the earlier runs had
sampled the two words at different phases.

Fix: word 128 stays. The supply_drawn row runs the four starts and holds each to the limit, and the pending list
gives the largest of them at each corner.
