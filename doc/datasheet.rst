=====================================================
lirva-deskew: Receive-Lane Deskew Delay, SKY130 1.8 V
=====================================================

1. Description
==============

The deskew delay holds one receive lane of a four-lane optical link. A data edge on DIN leaves DOUT later by CODE
times a 10 ps step, from 0 to 150 ps in 4 bits. A delay-locked loop on the 200 MHz reference holds the step from
1.62 to 1.98 V and -40 to 85 C. The loop's phase selector is dithered by a first-order delta-sigma modulator between
taps 9 and 10 of a current-starved line, so the line locks its stage delay t_D to 5 ns / N_eff with
N_eff = 9 + WORD / 256. The lane's vernier line is slaved to the locked bias.

Each vernier stage holds a slow cell, a fast cell and a 2:1 selector. The slow cell is the fast cell with one extra
NMOS gate unit (dC / 2) on each of its two nodes. The VCDL stage is the same cell, at the same current, with C_X of 35
such units on each node. The step therefore follows

    step = dC / (2 (C_cell + C_X)) x t_D

where C_cell is the cell's own node capacitance, and both dC and C_X are gate load of one device size, so their
ratio holds over the MOS corners. WORD is set once at typical and held at every corner.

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

With EN high the loop holds the average selected tap on the next reference edge. CODE selects the slow cell in the
first CODE stages through a static thermometer decoder. Each stage inverts, so a data edge meets rising and falling
cell edges in turn, and only the selected branch of a stage toggles.

3.2 Enable and start-up
-----------------------

While EN is low, PRESET holds both loop-filter capacitors at VDD, which gives the shortest line delay, and the
phase detector and the modulator are held in reset. EN is synchronised by two flip-flops on RREF and releases the
loop just after an RREF edge, so the first edge that the detector sees is the early feedback edge of the same
launch, and the loop lengthens the delay to the first period, never the second.

EN must stay low for at least 100 ns after VDD is valid, and must be taken low again for at least 100 ns after any
interruption of REF, because a lost reference leaves the filter drained.

3.3 Modulator word
------------------

WORD must be a multiple of 16 between 64 and 192. The modulator's pattern then repeats within 16 cycles (80 ns),
and its tap dither stays within the dither budget. WORD is trimmed once at typical for a 10 ps step (benches/trim.py)
and is held at every corner. The value in use is in benches/word.inc, with the runs that found it.

4. Characteristics
==================

CHARACTERISTICS

5. Changes from the Reference Design
====================================

The technique follows the delta-sigma DLL delay calibration of The Design of Low Power Ultra-Wideband
Transceivers, section 4.2.2. The table below lists what was changed for this IP and why.

=====================  ===============================  ======================================  ===========================================
Item                   Reference design                 This IP                                 Reason
=====================  ===============================  ======================================  ===========================================
Process and supply     0.13 um, 1.2 V                   SKY130 1.8 V devices, 1.62 to 1.98 V    target kit and the link's supply range
Gates                  faster 0.13 um gates             slower 1.8 V gates, t_D near 526 ps     fewer stages fit in one 5 ns period
VCDL                   15 stages, taps 7 to 13          pre-stage, 12 stages, a dummy;          longer stages; the pre-stage gives REFB and
                                                        taps 9 and 10                           every tap the same ramp
Quantiser              2-bit, four tap groups, 10-bit   1-bit between two fixed taps, 8-bit     one step value, not a calibration range; the
                       word, LFSR dither                word on a grid of 16                    two-tap switch leaves a wide glitch-free window
Delay cells            digitally controlled, SAR        current-starved, slaved to the locked   no calibration run; the step follows the loop
                       calibrated                       bias, VCDL cell equal to vernier cell   and the cell ratio holds over corners
Step and range         10 ps over 600 ps                10 ps over 150 ps, 4 bits               the lane skew budget
=====================  ===============================  ======================================  ===========================================

6. Design Notes
===============

6.1 One cell for the line and the vernier
-----------------------------------------

The plan scaled the vernier cells to 4 to 6 times the VCDL current. With the same switch devices the vernier cell
then became switch-limited above VCTRL = 1.0 V while the VCDL stage stayed starve-limited, and the step no longer
followed t_D. The VCDL stage is therefore the vernier fast cell at the same current (M = 1), with C_X on both nodes.
The two cells then share one current-voltage curve, and their delays differ by capacitance alone.

6.2 Current-steering charge pump
--------------------------------

Both pump sources stay on and saturated, and each pulse steers their current between C1 and a dump node held near
mid-supply. A pump with its switches at the rails lost part of every short pulse to recharging its own nodes, and
the loop then locked with a standing phase error of 5.5% (doc/failures).

6.3 Simulation accuracy
-----------------------

The lock bench runs with reltol = 1e-4. With the default tolerance the co-simulated modulator's events leave about
1.5 ps of step-to-step noise on the relative delay, which would read as dither.

7. Verification Status
======================

STATUS
