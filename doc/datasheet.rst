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

All figures are from ngspice on the schematic netlists at the three corners of the specification (typical: tt,
1.80 V, 27 C; slow_cold: ss, 1.62 V, -40 C; fast_hot: ff, 1.98 V, 85 C). No layout is drawn yet and the
real-number model is not built yet, so no figure comes from an extracted layout or from the model.

4.1 Whole circuit
-----------------

The rows of the specification, from ``signoff run signoff/deskew.toml`` with WORD = 192, are listed below.
Linearity ran 8 fixed-seed mismatch samples at typical.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - Status
   * - function_typical
     - mean step at typical (ps)
     - 9.5 to 10.5, typical only
     - 9.904
     -  
     -  
     - met
   * - function_corners
     - period ratio from the tap spacing
     - 0.98 to 1.02
     - 1.0013
     - 1.0219
     - 0.9938
     - open
   * - lock
     - lock time from EN (ns)
     - at most 500
     - 378.9
     - 462.2
     - 255.7
     - met
   * - step
     - mean step, worse edge (ps)
     - 9.5 to 10.5
     - 9.904
     - 10.186
     - 9.338
     - open
   * - supply
     - shift under the 50 mV square wave (ps)
     - at most 6
     - 3.095
     - 8.397
     - 1.879
     - open
   * - dither
     - full-code peak to peak after lock (ps)
     - at most 2
     - 0.360
     - 2.215
     - 0.225
     - open
   * - power
     - IP supply, locked (mW)
     - at most 3, typical only
     - 2.227
     -  
     -  
     - met
   * - stability
     - VCTRL overshoot on C2 (%)
     - at most 10
     - 7.66
     - 2.71
     - 11.50
     - open
   * - startup
     - period ratio from an empty filter
     - 0.98 to 1.02
     - 1.0008
     - 1.0157
     - 0.9931
     - met
   * - linearity
     - largest DNL, 8 fixed-seed samples (LSB)
     - at most 0.5
     - 0.61 to 1.27
     -  
     -  
     - open
   * - agreement
     - model against transistors (ps)
     - at most 1
     - not built
     -  
     -  
     - open
   * - logic rows
     - modulator bench, setup, hold, route
     -  
     - not built
     -  
     -  
     - open

Sample 3 of the linearity run is not monotonic. Rising and falling edges are measured apart and the worse is
reported, so at typical the step reads 9.94 ps on rising and 9.90 ps on falling edges.

4.2 Blocks
----------

The block benches (``signoff sim signoff/deskew.toml BENCH --corner C``) gave the figures below. The vernier_block
figures come from a run made before C_X was cut from 37 to 35 units and before the VCDL got its pre-stage.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - typical
     - slow_cold
     - fast_hot
   * - vcdl_block
     - t_D at VCTRL = VDD - 0.5 V (ps), at most 470 at slow_cold
     - 220.9
     - 333.1
     - 173.5
   * - vcdl_block
     - one stage at VCTRL = 0.5 V (ps), at least 600 at fast_hot
     - no edge in 190 ns
     - no edge in 190 ns
     - 43,881
   * - vernier_block
     - step, rising / falling (ps), t_D near 550 ps
     - 9.85 / 9.76
     - 9.87 / 9.71
     - 9.34 / 9.46
   * - vernier_block
     - step over t_D, rising / falling (per mille)
     - 17.93 / 17.77
     - 18.49 / 18.18
     - 16.97 / 17.17
   * - vernier_block
     - lane energy per edge (fJ), lane power at 200 MHz (mW)
     - 1147, 0.46
     - 880, 0.35
     - 1631, 0.65
   * - cp_block
     - UP / DN current (uA), worst mismatch (%)
     - 97.0 / 97.7, 0.95
     - 70.4 / 71.3, 1.30
     - 128.6 / 130.1, 2.15
   * - cp_block
     - preset of C1 and C2 from 0 V (ns)
     - 32.0
     - 50.5
     - 23.4
   * - pfd_block
     - reset pulse (ps), in-phase offset (ps)
     - 344, -1.5
     - 542, -4.7
     - 252, +6.3
   * - pfd_block
     - release after the RREF edge (ps)
     - 278
     - 399
     - 219
   * - dsm_cosim
     - clock to SEL (ns), window at least 1.94
     - 1.19
     - 1.28
     - 1.16
   * - thermo_block
     - wrong outputs over all 16 codes
     - 0
     - 0
     - 0
   * - lanebias_block
     - filter time constant, VBN / VBP side (ns)
     - 20.1 / 20.1
     - 24.5 / 24.4
     - 16.0 / 16.2

Figure doc/plots/vcdl_td.png shows the loaded VCDL's stage delay against VCTRL, and doc/plots/lock_typical.png the
loop voltage and the relative delay of both edge directions through a lock at typical.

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

The rows not met and the parts not built are listed, each with its best figure and cause, in signoff/pending,
which CI prints after ``signoff run``. In short:

- period_ratio reads 1.022 at slow_cold, where the DLL alone gives 1.016, so the slow corner's detector and pump
  offset (about 110 ps) uses the whole 2% margin. At word 128 the whole circuit read 1.049 at typical, against
  1.0013 at word 192, and this is not understood yet.
- The step reads 9.90, 10.19 and 9.34 ps at typical, slow_cold and fast_hot. The spread (8.6%) would fit inside
  the specification's 10% window if it were centred, which word 144 is predicted to do, so the trim target is to
  be changed from 10 ps at typical to the middle of the corner spread.
- Overshoot reaches 11.5% at fast_hot, where the pump current and the VCDL gain are both highest.
- The supply shift and the dither exceed their limits at slow_cold.
- Step mismatch is about three times its budget (sigma near 3 ps), so DNL exceeds 0.5 LSB.
- The model, the modulator's bench and flow, the vernier layout and the planted faults are not built yet.

The failures met while building, with their causes and fixes, are in doc/failures/.
