=====================================
Deskew Delay: Drawn Lanes at Corners
=====================================

1. Set-up
=========

The sign-off's whole-circuit benches run the lanes from the vernier's schematic, and its vernier_step row runs the
drawn lanes at the three corners only. The benches of benches/drawn.toml run the drawn lanes, Magic's extraction of
the vernier with its parallel devices merged, where CI cannot afford them, and ``make drawn`` runs them. Every other
block is simulated from its schematic. The corners are the specification's three and the crossings of its ranges
that bound the step.

============  =======  ======  ======  ==========
Corner        Process  VDD     Temp    R and C
============  =======  ======  ======  ==========
typical       tt       1.80 V  27 C    typical
slow_cold     ss       1.62 V  -40 C   high
fast_hot      ff       1.98 V  85 C    low
tt_cold_high  tt       1.98 V  -40 C   typical
ss_cold_high  ss       1.98 V  -40 C   high
ss_hot        ss       1.62 V  85 C    high
============  =======  ======  ======  ==========

The benches are listed below. Each runs the IP lane at code 15 against a second lane at code 0, both driven by one
data clock through a kit buffer and each loaded by a kit flip-flop's D pin.

============  ======================================================================================================
Bench         Circuit and reading
============  ======================================================================================================
vernier_step  lanes on the bias of a VCTRL searched for the word's stage delay, 185 MHz data; step over 100 to 130
              ns, after the lanes' rails settle
supply_drawn  the same with the specification's 50 mV, 50 MHz square wave on every supply from 130 ns, and from
              135, 270 and 405 ps later; the largest shift of any edge from 130 to 330 ns against its direction's
              mean before the ripple, in each of the four runs
lock_drawn    the lock bench on the drawn lanes in closed loop from EN, data at 62.5 MHz (sparse, at the high
              corners) or 185 MHz (dense, elsewhere); step over the locked window, 360 to 440 ns
============  ======================================================================================================

2. Results
==========

The figures below come from one run of ``make drawn`` on commit 30cb40d ("Modulator word 128, set from the drawn
lanes at the corners that bound the step"), word 128, extracted layout for the vernier. The step is the worse data
edge, the one farther from 10 ps. A blank cell was not run.

=======================================  ========  =========  ========  ============  ============  ========
Figure (row), limit                      typical   slow_cold  fast_hot  tt_cold_high  ss_cold_high  ss_hot
=======================================  ========  =========  ========  ============  ============  ========
Step on a held bias, ps (step_held),     10.224    9.585      9.938     10.495        10.387        9.613
9.5 to 10.5
Step rising / falling data edge, ps      10.02 /   9.58 /     9.94 /    10.34 /       10.33 /       9.61 /
                                         10.22     9.83       10.06     10.50         10.39         9.80
Supply shift, held bias, ripple from     5.52      10.61      6.13
130 ns, ps (supply_drawn), at most 6
Step in closed loop, ps (step_drawn,     10.132    9.603                10.396        10.421        9.635
step_drawn_high), 9.5 to 10.5
Data of the closed-loop run, MHz         185       185                  62.5          62.5          185
Period ratio, closed loop                1.0004    1.0081               0.9954        0.9985        1.0097
Lock time from EN, ns                    211.4     170.9                189.7         237.8         224.9
Overshoot, %                             6.65      3.69                 4.67          4.98          2.21
Dither, ps                               0.52      0.54                 0.83          0.65          0.86
Power on the IP supply, mW               2.887     1.973                2.745         2.540         2.217
=======================================  ========  =========  ========  ============  ============  ========

The held bias stands for the loop, which moves VCTRL by about a millivolt under the ripple. The data meets the
ripple at phases about 0.54 ns apart, and one edge's shift changes by several picoseconds within that spacing, so
the supply_drawn row now runs the ripple from four starts 135 ps apart. Those runs (commit f4f6a8f, word 128, after
its CI run) read:

=====================================  ==========================  ==========================  ==========================
Ripple from                            typical                     slow_cold                   fast_hot
=====================================  ==========================  ==========================  ==========================
130, 130.135, 130.27, 130.405 ns, ps   5.52, 7.99, 6.28, 6.55      10.61, 6.64, 8.62, 7.48     6.13, 5.76, 4.04, 5.02
Largest, ps (at most 6)                7.99                        10.61                       6.13
=====================================  ==========================  ==========================  ==========================

The supply row is missed at all three corners on the drawn lanes, and stands on the pending list with the failure
note "Supply edge at the lane's exit".

The power excludes the modulator's logic, whose RTL draws no current in co-simulation.

The step rows hold at every corner run. Earlier runs at word 80 were made on the layout with the guard lines and the
former output path, the tree before commit 03e0428. There the held-bias step read 9.74 ps at slow_cold to 10.66 ps
at tt_cold_high, and the closed loop read 10.64 ps at tt_cold_high with 62.5 MHz data, the step rows' failing case.
Closed-loop runs there with 200 MHz data, the reference's rate at a fixed phase to it, read 10.33 ps at slow_cold
and 10.10 ps at ss_hot, 6 % and 3 % above the held bias, where 185 MHz data agrees with the held bias within 1 % in
the table above.

The low corners were run in closed loop at word 128 with the ends of the data range as well (lock_drawn, commit
65700e1, after its CI run): the step read 9.903 ps at slow_cold and 9.784 ps at ss_hot with 62.5 MHz data, and 9.928
and 9.675 ps with 200 MHz data at a fixed phase to the reference, all above the 9.603 and 9.635 ps of 185 MHz data,
with dither 0.58, 0.81, 0.62 and 1.36 ps. The high corners have not been run with 200 MHz data.

With word.inc at 80 on the same circuit and layout (commit e266f09), the four starts read 6.28, 5.82, 8.33 and
6.06 ps at typical, 8.01, 11.00, 6.11 and 9.15 ps at slow_cold and 5.93, 6.33, 5.68 and 3.60 ps at fast_hot. The
largest at each corner, 8.33, 11.00 and 6.33 ps, is above word 128's, so word 128 holds the step at the cold,
high-supply corners without raising the supply miss; the first start alone had read 8.01 ps at slow_cold at word 80
against 10.61 ps at word 128 (failure note "Word 128 and the drawn lanes' supply shift").
