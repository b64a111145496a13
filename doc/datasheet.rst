=====================================================
lirva-deskew: Receive-Lane Deskew Delay, SKY130 1.8 V
=====================================================

1. Description
==============

The deskew delay holds one receive lane of a four-lane optical link. A data edge on DIN leaves DOUT later by CODE
times a 10 ps step, from 0 to 150 ps in 4 bits. A delay-locked loop on the 200 MHz reference holds the step from
1.62 to 1.98 V and -40 to 85 C. The loop's phase selector is dithered by a first-order delta-sigma modulator between
taps 9 and 10 of a current-starved line, so the line locks its stage delay t_D to 5 ns / N_eff with
N_eff = 9 + WORD / 256.

Each of the lane's 15 stages is one current-starved inverting cell. A load dC, built from the same MOS gate units as
the rest of the node load, is switched onto the cell's node while T[k] is high. The loop's delay line is built from
the same cell with dC held off, two cells a stage, so a cell's delay is t_cell = t_D / 2 and the step is

    step = t_cell x dC / C_node x (1 - t_0 / t_cell)

where C_node is the node load with dC off and t_0 is the part of the cell delay that the bias does not control.
The starve devices of a stage are common to both of its branches, so their mismatch only scales the step, and no
selector stands in the signal path. WORD is set once at typical and held at every corner. The blocks are shown
below.

::

  REF --[buffer]--+--> VCDL: pre-stage, 11 stages of 2 cells --P9,P10--> TAPMUX --FB--> PFD --UP/DN--> CP --C1--R--C2
                  |              | P1..P9 (harmonic block)   P10B         ^ SEL     ^ RREF                   | VCTRL
                  +--REFB--------|---------------------------|------------+---------+                        v
                                 |                           +--> DSM (WORD) --> select register     bias generator
  EN -------------------------------------------> PFD: synchroniser, preset, harmonic block, edge skip   | VBN, VBP
  CODE --> THERMO --T[15:1]--+        VBN,VBP --> LANEBIAS --VBNF,VBPF--+                           (locked bias)
                             v                                          v
  DIN -----------------> VERNIER: 15 x (starved cell, dC switched by T[k]) ------------------------------> DOUT

2. Ports
========

The ports of the macro (subcircuit ``deskew``) are listed below.

============  =========  =======================================================================
Port          Direction  Function
============  =========  =======================================================================
VDD, VSS      supply     1.62 to 1.98 V
REF           in         200 MHz reference
EN            in         loop enable; low holds the filter at VDD and the loop in reset
WORD[7:0]     in         modulator word; a multiple of 16 from 64 to 192
CODE[3:0]     in         delay code, 10 ps per count
DIN           in         lane data
DOUT          out        delayed data
VBN, VBP      out        locked bias; further lanes on these ports are not yet supported
============  =========  =======================================================================

3. Operation
============

3.1 Normal operation
--------------------

With EN high the loop holds the average selected tap one reference period after the buffered reference. The
modulator, clocked by tap 10, chooses tap 9 or tap 10 for the next cycle, and its choice is registered in a kit
flip-flop while both taps are high. CODE reaches the stages through a static thermometer decoder. Each stage
inverts, so a data edge meets rising and falling cell edges in turn.

3.2 Enable and start-up
-----------------------

While EN is low, PRESET holds both loop-filter capacitors at VDD, which gives the shortest line delay, and the
phase detector and the modulator are held in reset. EN is synchronised by two flip-flops on the reference and
releases the loop just after a reference edge, so the first edge that the detector sees is the early feedback edge
of the same launch. EN must stay low for at least 100 ns after VDD is valid.

The phase detector also samples taps P1 to P9 on every reference edge. A line of about one period shows at most one
run of high samples in P2 to P9. A second run (three transitions or more) means a harmonic, and the detector then forces UP for
the next period, and again each period until the line is short enough. A line shorter than two thirds of a period
shows P3, P5 and P7 low as the reference rises and P5 high as it falls. The detector then ignores one reference
edge, so that each feedback edge is compared with the reference edge after it, which is the pairing of the
fundamental lock. The loop therefore reaches the fundamental from the longest-delay state and from a line that
has run past it.

3.3 Loss of REF
---------------

When REF stops, the last feedback edge leaves the pump discharging, and the filter drains towards 0 V. The harmonic
block brings the loop back to the fundamental when REF returns, but EN should be taken low for at least 100 ns
after any interruption of REF, so that the loop restarts from the preset state.

3.4 Modulator word
------------------

WORD must be a multiple of 16 between 64 and 192. The modulator's pattern then repeats within 16 cycles (80 ns),
and its tap dither stays within the dither budget. The modulator's testbench checks every word of this grid
cycle by cycle against a reference model, with a reset in mid-pattern. WORD is set once and is held at every corner.
``make trim`` searches it at typical on the whole circuit. The value in use, 128, is in benches/word.inc with the
runs that set it, which were runs of the drawn lanes at the corners that bound the step and not a trim run.

3.5 Code changes
----------------

A code change moves only the charge of dC on the nodes of the stages it switches, so it makes no extra DOUT edge
(code_change bench, schematic lanes). On the drawn vernier the select lines also couple about 1.3 fF into the
lane's filtered NMOS bias, so a code change disturbs that bias, and the edges in flight and those that follow
within a few lane-filter time constants need not be delayed between the old and the new code. The code_change
bench has not been run on the drawn lanes. Change CODE while DIN is idle.


4. Characteristics
==================

4.1 Conditions
--------------

Every figure below comes from one clean-clone run of ``.ci/run`` on commit db5d033 (WORD = 128), unless a section
names another run, and each table says
whether a figure comes from the schematic netlists, the extracted vernier layout or the real-number model. The
whole-circuit benches run the lanes from the vernier's schematic. The corners are the specification's.

=========  =======  ======  =======  ==========
Corner     Process  VDD     Temp     R and C
=========  =======  ======  =======  ==========
typical    tt       1.80 V  27 C     typical
slow_cold  ss       1.62 V  -40 C    high
fast_hot   ff       1.98 V  85 C     low
=========  =======  ======  =======  ==========

4.2 Whole circuit
-----------------

The lock bench runs the macro at code 15 against a second lane at code 0 from EN, with DIN driven by the reference
clock, and the startup bench the loop alone from an empty filter with EN high. The figures below are from the
schematic netlists, the lanes included. Relative-delay figures give the worse of the rising and falling data
edges.

=====================================  ===============  =======  =========  ========
Figure (row)                           Limit            typical  slow_cold  fast_hot
=====================================  ===============  =======  =========  ========
Mean step, ps (step)                   9.5 to 10.5      10.128   9.742      10.019
Step, rising / falling data edge, ps                    10.03 /  9.74 /     10.02 /
                                                        10.13    9.87       10.00
Period ratio (function_corners)        0.98 to 1.02     1.0007   1.0083     0.9918
Lock time from EN, ns (lock)           at most 500      209.4    239.5      164.4
Overshoot, % (stability)               at most 10       6.21     5.19       3.65
Dither, ps (dither)                    at most 2        0.48     0.71       0.13
Edge-to-edge noise in the dither, ps                    0.26     0.29       0.05
Supply shift, ps (supply)              at most 6        2.89     1.86       3.18
Power, mW (power)                      at most 3        2.765    1.878      4.272
Start-up period ratio (startup)        0.98 to 1.02     1.0094   1.0044     0.9865
=====================================  ===============  =======  =========  ========

The specification bounds power at typical only. The power figure is on schematic lanes, and the modulator's logic
is not included, because its RTL draws no current in co-simulation. On the drawn lanes the power in closed loop
is 2.887 mW without the modulator's logic (section 4.3), so the power row is not shown to hold on the drawn
macro. The supply row holds here, on schematic lanes with DIN driven by REF; on the drawn lanes with data
unrelated to REF it is missed at all three corners (section 4.3, signoff/pending). The dither row is read
with DIN driven by REF. With 185 MHz data unrelated to REF, on the drawn lanes, it reads 0.52 and 0.54 ps at
typical and slow_cold (section 4.3); fast_hot has not been run with such data.

4.3 Drawn lanes
---------------

The vernier_step bench runs two lanes of the drawn vernier (extracted, parallel devices merged) on the bias of the
VCTRL that gives the word's stage delay, with 185 MHz data unrelated to REF from a kit buffer, and reads the step
after the lanes' rails settle. CI runs it at the three corners. ``make drawn`` runs it at three more corners that
bound the step, the same lanes under the supply square wave, and the lock bench on the drawn lanes in closed loop
(Deskew Delay: Drawn Lanes at Corners, section 2, run of commit 30cb40d, word 128; the supply shift from runs of
commit f4f6a8f with the ripple started at four phases 135 ps apart, the largest of the four).

=================================================  =========  =========  =========  ======================
Figure (row)                                       typical    slow_cold  fast_hot   Limit
=================================================  =========  =========  =========  ======================
Step of the drawn lanes, ps (vernier_step)         10.217     9.587      10.065     9.5 to 10.5
Step on a held bias, ps (make drawn)               10.224     9.585      9.938      9.5 to 10.5
Step in closed loop, ps (make drawn)               10.132     9.603                 9.5 to 10.5
Supply shift on a held bias, ps (supply_drawn)     7.99       10.61      6.13       at most 6
Dither in closed loop, ps (make drawn)             0.52       0.54                  at most 2
Power in closed loop, mW (make drawn)              2.887                            at most 3
=================================================  =========  =========  =========  ======================

On the held bias the step reads 9.585 to 10.495 ps over the six corners of Deskew Delay: Drawn Lanes at Corners,
section 2. In closed loop the step reads 10.396 ps at typical devices, 1.98 V and -40 C and 10.421 ps at slow
devices there, with 62.5 MHz data, which raises the step, and 9.635 ps at slow devices, 1.62 V and 85 C with 185 MHz
data; at slow_cold and at slow devices, 1.62 V and 85 C it reads 9.675 to 9.928 ps with 62.5 MHz data and with 200
MHz data at a fixed phase to REF (runs of commit 65700e1). At word 80 the same four supply runs read at most 8.33,
11.00 and 6.33 ps at typical, slow_cold and fast_hot (commit e266f09 with word.inc at 80), so word 128 holds the
step at the cold, high-supply corners without raising the supply shift. The power leaves out the modulator's logic
(section 4.2).

4.4 Mismatch
------------

The linearity bench sweeps every code on one lane at the VCDL bias that gives the word's stage delay, in 8
fixed-seed mismatch samples at typical (schematic).

=================================================  ==============================================
Figure                                             Value
=================================================  ==============================================
Largest DNL over 8 samples (linearity row)         0.106 to 0.183 LSB, limit 0.5; all monotonic
Largest DNL, rising / falling data edges           0.057 to 0.115 / 0.106 to 0.183 LSB
Step sigma over the 15 steps of a sample           0.62 to 0.89 ps
LSB, rising / falling data edge                    9.91 to 10.10 / 9.94 to 10.17 ps
=================================================  ==============================================

4.5 Model
---------

The model bench runs the block benches at the corner, takes the model's parameters from them, locks the model from
EN, and runs the whole circuit for 150 ns from the VCTRL that the VCDL curve gives for the word's stage delay, at
the loose tolerance. The transistors' step is read from 120 to 150 ns. At typical that window reads 10.09 / 10.12
ps for rising / falling data edges, against 10.03 / 10.13 ps in the lock bench's locked window (failure note
"Short whole-circuit run thrown off at its start").

=========================================  ===============  =========  =========  =========
Figure                                     Limit            typical    slow_cold  fast_hot
=========================================  ===============  =========  =========  =========
Agreement, ps (agreement row)              at most 1        0.143      0.170      0.259
Edge of the worse agreement                                 rising     falling    falling
Model step, rising / falling, ps                            9.95 /     9.58 /     10.03 /
                                                            10.06      9.69       10.01
Transistor step, rising / falling, ps                       10.09 /    9.58 /     10.14 /
                                                            10.12      9.86       10.27
Short run period ratio (schematic)                          1.010      1.017      0.996
Model lock time from EN, ns                                 151.7      216.8      116.7
Model overshoot, %                                          0.07       0.07       0.09
Model dither, ps                                            0.11       0.07       0.14
=========================================  ===============  =========  =========  =========

The model leaves out the bias generator's poles, so its lock is better damped than the transistors' (Real-Number
Model, section 4). The INL with mismatch runs on the model's lane at typical. Its stage-step spread is measured on
three mismatched lines against a code-0 line on the VCDL's rails (schematic, seed 1, 45 stages): 6.64 % of the
9.52 ps mean step for rising data edges and 6.44 % of 9.71 ps for falling ones, with a correlation of -0.42 between
the two. Over 1,000 model samples the largest INL is 0.467 LSB (0.431 LSB for falling edges), the median 0.174 LSB,
and no sample exceeds 0.5 LSB (inl stretch row).

4.6 Jitter
----------

The line's jitter at full code is an estimate from .noise at operating points, because ngspice has no periodic
noise analysis and its devices are silent in transient (schematic). Each cell's noise is held at its switching
point and turned into time through its slew, and the noise of the lane's filtered rails from 10 to 100 MHz through
the line's sensitivity to each rail.

=========================================  =========  =========  =========
Estimate, fs rms, worse data edge          typical    slow_cold  fast_hot
=========================================  =========  =========  =========
Line jitter at code 15 (jitter row)        1674       1545       1703
Stage noise part                           1360       1342       1294
Bias noise part                            975        767        1107
=========================================  =========  =========  =========

4.7 Modulator
-------------

The modulator's RTL passes its Icarus testbench and reset test, and the stock OpenROAD flow places and routes it on
sky130hd with the kit's ss_n40C_1v60 and ff_n40C_1v95 Liberty and a 5 % derate.

=================================================  ===============  ========================
Figure (row)                                       Limit            Value
=================================================  ===============  ========================
Testbench and reset test failures (logic_bench)    0                0
Worst setup slack, ns (logic_setup)                at least 0       0.067 (slow), 0.733 (fast)
Worst hold slack, ns (logic_hold)                  at least 0       0.074 (slow), 0.058 (fast)
Routing and antenna violations (logic_route)       0                0 and 0
Clock to SEL at the slow corner                    1.0 ns budget    0.933 ns
=================================================  ===============  ========================

5. Block Figures
================

The model bench prints the block figures below at each corner in the same run (schematic). The stage delay target
is 5 ns / 9.5 = 526.3 ps.

=============================================  =============  =============  =============
Figure                                         typical        slow_cold      fast_hot
=============================================  =============  =============  =============
VCTRL for the target stage delay, V            0.812          0.896          0.768
t_0 of a VCDL stage, ps                        97.9           174.8          -3.0
Selector offset, FB less RREF, ps              -1.15          -1.28          -0.45
PFD reset overlap, ps                          399.6          626.7          293.1
PFD offset, DN less UP width, ps               -0.99          -4.19          5.27
PFD gain, DN / UP                              1.00 / 1.03    0.95 / 1.10    1.09 / 0.91
Pump UP / DN current at lock, uA               51.3 / 51.2    45.3 / 44.9    62.6 / 63.5
Loop filter C1, R, C2                          2.61 pF,       2.94 pF,       2.30 pF,
                                               4.77 kOhm,     6.22 kOhm,     4.08 kOhm,
                                               0.563 pF       0.520 pF       0.519 pF
Lane filter time constant, VBNF / VBPF, ns     14.8 / 15.0    17.3 / 13.6    12.3 / 14.8
Vernier step at its t_D, rising / falling, ps  10.03 / 10.14  9.67 / 9.79    10.12 / 10.11
(t_D of the vernier bench, ps)                 530.9          529.4          532.1
Lane latency at code 0, ns (a)                 4.66           4.70           4.62
=============================================  =============  =============  =============

(a) Schematic lanes. The drawn lane is slower, because its nodes carry about 13 fF of drawn wiring against the 2 fF
estimate of the schematic cells (signoff/pending); no bench of the project reads its latency.

6. Plots
========

The lock at typical from the run above shows VCTRL leaving the preset level and the full-code relative delay
settling onto its locked value (schematic).

.. image:: plots/lock_typical.png

The step and DNL of each code in the 8 linearity samples, for rising (solid) and falling (dashed) data edges
(schematic, same run).

.. image:: plots/linearity_typical.png

The left end of the drawn vernier row, up to the first stage pair, from the layout that the same run judged.

.. image:: plots/vernier_layout.png

7. Changes from the Reference Design
====================================

The technique follows the delta-sigma DLL delay calibration of The Design of Low Power Ultra-Wideband
Transceivers, section 4.2.2. The table below lists what was changed for this IP and why.

=====================  ===============================  ======================================  ===========================================
Item                   Reference design                 This IP                                 Reason
=====================  ===============================  ======================================  ===========================================
Process and supply     0.13 um, 1.2 V                   SKY130 1.8 V devices, 1.62 to 1.98 V    target kit and the link's supply range
Gates                  faster 0.13 um gates             slower 1.8 V gates, t_D near 537 ps     fewer stages fit in one 5 ns period
VCDL                   15 stages, taps 7 to 13          pre-stage, 11 stages of two cells, the  longer stages; an even cell count keeps
                                                        last only a load; taps 9 and 10         taps 9 and 10 in one polarity
Quantiser              2-bit, four tap groups, 10-bit   1-bit between two fixed taps, 8-bit     one step value, not a calibration range; the
                       word, LFSR dither                word on a grid of 16                    two-tap switch leaves a wide glitch-free window
Delay cells            digitally controlled, SAR        current-starved, slaved to the locked   no calibration run; the step follows the loop
                       calibrated                       bias                                    continuously
Vernier stage          two cells of different bias,     one cell with a switched load dC        the step is raw mismatch with no trim, and
                       multiplexed                                                              one cell's branches differ by dC alone
Step and range         10 ps steps over -420 to 600     10 ps within 5 % over 150 ps, 4 bits,   the lane skew budget; one fixed step needs
                       ps, cells calibrated in about    held by the loop at every corner        no per-code calibration
                       5 ps steps
=====================  ===============================  ======================================  ===========================================

8. Design Notes
===============

8.1 Pump dump node
------------------

Both pump sources stay on and saturated, and each pulse steers their current between C1 and a dump node. A
unity-gain follower holds the dump node at C1, so the pump's inner nodes do not move when a pulse starts, and no
charge is shared between them and C1. With the dump node held at mid-supply the static phase offset followed the
distance between C1 and that node.

8.2 Modulator power-up state
----------------------------

The modulator's RTL has a reset synchroniser and a four-state accumulator. In co-simulation it runs under a wrapper
that starts the synchroniser cleared, the level a register may come up at, because a bench that holds EN high from
the start never resets it.

8.3 Simulation accuracy
-----------------------

The lock bench runs with a tight relative tolerance, and with the co-simulation's forced trtol of 1 only from just
before its locked window to its end. With the default tolerance the modulator's events leave about 1.5 ps of
edge-to-edge noise on the relative delay, which would read as dither. The bench prints its edge-to-edge noise as a
figure. The supply window after it runs at the default trtol, whose edge noise can only raise the supply figure.

8.4 Vernier layout
------------------

The vernier is drawn in one row, with a dummy cell at each end and every device in one orientation. The lead-in
cell stands alone, and the other cells come in pairs, stages 1 and 2 up to stage 15 with the lead-out cell. The two
cells of a pair share one load block. Half of the first stage's load units stand at each end of the block and the
second stage's units in its middle, with a dC slot on either side of them. The N dC units sit in stage order and
the P units crossed, so each stage's load units and dC pair have their centroid at the middle of the block. A
gradient along the row therefore moves the two stages of a pair, whose cells switch on opposite edges, alike. The
bias and supply rails run the length of the row.

The bias rails run on metal 2 beside the select and code tracks, whose levels follow CODE. A VSS line parts VBNF
from the SB tracks and a VDD line parts the T tracks from VBPF, each the rail that its bias is decoupled to, so a
supply edge reaches the bias of a code-0 and a code-15 lane alike. The lead-out node drives a low-threshold
inverter of its own and a low-threshold driver at the row's right end, so that the output path moves little with
the supply.

8.5 Select register
-------------------

SEL must change while taps 9 and 10 are both high, a window of 2.5 ns - t_D (1.96 ns at the locked t_D). The
select register is a kit dfxtp_2, clocked straight from the modulator's clock port, while the accumulator's
registers sit behind one clock buffer. In the modulator's flow, clock to SEL is 0.933 ns at the kit's ss_n40C_1v60
Liberty with the 5 % derate, against a budget of 1.0 ns that leaves the rest of the window to the tap buffer and
the selector's own select path. A dfxtp_1 alone took 0.94 ns there before any clock buffer.

9. Verification Status
======================

In the run above signoff/deskew.toml and signoff/vernier.toml both end SIGNOFF PASS. The planted faults are caught:
the pump's DN source at five units by the startup row, the pump start switch on VCTRL by the startup row, the
one-stage reset synchroniser by the modulator's testbench, and the swapped select order in the vernier layout by
LVS. That run exited 1 on CI's CPU gate alone, at 355.8 CPU minutes against 180. With at most four simulations at
once, the clean-clone run of commit 939b23d gave the same figures, both SIGNOFF PASS, and summed 135.7 CPU minutes
(README, failure note "CPU sum over its limit on a loaded machine"). The specification's rows missed on the drawn lanes (the supply row,
and the power row not shown below its limit) and the project's own figures that are not met yet, such as the
cell's t_0 against its 10 % budget, are listed with their best figures in signoff/pending, which CI prints. The
failures met while building, with their causes and fixes, are in doc/failures/.
