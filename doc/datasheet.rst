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
selector stands in the signal path. WORD is set once at typical and held at every corner. The block diagram is in
the README.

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
VBN, VBP      out        locked bias for the other three lanes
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
and its tap dither stays within the dither budget. WORD is set once at typical for a 10 ps step and is held at
every corner. ``make trim`` searches it on the whole circuit. The value in use, 80, is in benches/word.inc with the
runs that set it, which were lock runs at typical and not a trim run.

3.5 Code changes
----------------

CODE may change while data edges are in the line. A code change moves only the charge of dC on the nodes of the
stages it switches, so it makes no extra DOUT edge. The edge in flight at the change is delayed by a value between
the old and the new code.

4. Characteristics
==================

The figures of the specification's rows, at the three corners, are in the README's results table, which names the
run that made them and the netlist (schematic or extracted) behind each. The rows not met yet stand in
signoff/pending with their best figures.

5. Changes from the Reference Design
====================================

The technique follows the delta-sigma DLL delay calibration of The Design of Low Power Ultra-Wideband
Transceivers, section 4.2.2. The table below lists what was changed for this IP and why.

=====================  ===============================  ======================================  ===========================================
Item                   Reference design                 This IP                                 Reason
=====================  ===============================  ======================================  ===========================================
Process and supply     0.13 um, 1.2 V                   SKY130 1.8 V devices, 1.62 to 1.98 V    target kit and the link's supply range
Gates                  faster 0.13 um gates             slower 1.8 V gates, t_D near 526 ps     fewer stages fit in one 5 ns period
VCDL                   15 stages, taps 7 to 13          pre-stage, 11 stages of two cells, the  longer stages; an even cell count keeps
                                                        last only a load; taps 9 and 10         taps 9 and 10 in one polarity
Quantiser              2-bit, four tap groups, 10-bit   1-bit between two fixed taps, 8-bit     one step value, not a calibration range; the
                       word, LFSR dither                word on a grid of 16                    two-tap switch leaves a wide glitch-free window
Delay cells            digitally controlled, SAR        current-starved, slaved to the locked   no calibration run; the step follows the loop
                       calibrated                       bias                                    continuously
Vernier stage          two cells of different bias,     one cell with a switched load dC        the step is raw mismatch with no trim, and
                       multiplexed                                                              one cell's branches differ by dC alone
Step and range         10 ps over 600 ps                10 ps over 150 ps, 4 bits               the lane skew budget
=====================  ===============================  ======================================  ===========================================

6. Design Notes
===============

6.1 Pump dump node
------------------

Both pump sources stay on and saturated, and each pulse steers their current between C1 and a dump node. A
unity-gain follower holds the dump node at C1, so the pump's inner nodes do not move when a pulse starts, and no
charge is shared between them and C1. With the dump node held at mid-supply the static phase offset followed the
distance between C1 and that node.

6.2 Modulator power-up state
----------------------------

The modulator's RTL has a reset synchroniser and a four-state accumulator. In co-simulation it runs under a wrapper
that starts the synchroniser cleared, the level a register may come up at, because a bench that holds EN high from
the start never resets it.

6.3 Simulation accuracy
-----------------------

The lock bench runs with a tight relative tolerance, and with the co-simulation's forced trtol of 1 only from just
before its locked window. With the default tolerance the modulator's events leave about 1.5 ps of edge-to-edge
noise on the relative delay, which would read as dither. The bench prints its edge-to-edge noise as a figure.

6.4 Vernier layout
------------------

The vernier is drawn in one row, with a dummy cell at each end and every device in one orientation. The lead-in
cell stands alone, and the other cells come in pairs, stages 1 and 2 up to stage 15 with the lead-out cell. The two
cells of a pair share one load block. Half of the first stage's load units stand at each end of the block and the
second stage's units in its middle, with a dC slot on either side of them. The N dC units sit in stage order and
the P units crossed, so each stage's load units and dC pair have their centroid at the middle of the block. A
gradient along the row therefore moves the two stages of a pair, whose cells switch on opposite edges, alike. The
bias and supply rails run the length of the row.

7. Verification Status
======================

The rows not met and the parts not built are listed, each with its best figure and cause, in signoff/pending,
which CI prints after ``signoff run``. The failures met while building, with their causes and fixes, are in
doc/failures/.
