==============================================
Deskew Delay: Block Benches at Crossed Corners
==============================================

1. Corners
==========

Each block bench was run once, outside CI, at four crossings of the specification's ranges that the three locked
corners do not cover. The corners are defined in benches/crossed.toml and the run is ``make crossed``.

==============  =======  ======  ======  =================
Corner          Process  VDD     Temp    Resistors and MIM
==============  =======  ======  ======  =================
ss_hot          ss       1.62 V  85 C    high
ff_cold_low     ff       1.62 V  -40 C   low
ss_cold_rc_low  ss       1.62 V  -40 C   low
ff_hot_rc_high  ff       1.98 V  85 C    high
==============  =======  ======  ======  =================

2. Results
==========

The figures below come from one run of ``make crossed`` on the schematic netlists of commit "Loop sheet
generators committed beside the sheets they write" (revision 2 cell, loop and lane), before the vernier_step and
CI changes that followed it, which do not touch these benches. The vernier_block figures are read at t_D = 5 ns /
9.5.

The bias generator, the pump's reference and current and the lane filter changed after these runs (failure notes
"Power over its budget at typical" and "Overshoot from the lanes' filter capacitors on the bias rails"), and the
crossed corners have not been run again on them.

The first run of pfd_block forced UP for 62% of the time at ss_hot with the line at the fundamental, and lost the
DN pulse at ff_cold_low, because the harmonic count was read while the samplers were still settling after the RREF
edge, and because its analog threshold sat between one and two transitions. With the count made static logic and
registered as RREF falls (failure note "Start-up stuck with the line near half a period"), pfd_block was rerun at
those two corners with ``signoff sim benches/crossed.toml pfd_block``, and its ss_hot and ff_cold_low columns come
from that run, on the schematic. The bench also gained the edge-skip case and a case with the taps at 1.1 times
the fundamental (UP share 0.125 at ss_hot and 0.085 at ff_cold_low, the reset pulse alone), which the other two
corners have not run.

The cp_block row was rerun alone on the same schematic netlists, once at each corner with ``signoff sim
benches/crossed.toml cp_block``, after the bench came to read each pulse's current against the idle pump
(failure note "Start path read as DN current at the bottom of the window"). The ss_hot figure did not change. DC operating points of the pump put the
worst mismatch at the top of the window at all four corners, where the UP source is short of headroom.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_hot
     - ff_cold_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - vcdl_block: locked VCTRL (V)
     - 0.885
     - 0.779
     - 0.848
     - 0.847
   * - vcdl_block: t_D at VDD - 0.5 V (ps), at most 470
     - 423.6
     - 306.7
     - 364.7
     - 261.2
   * - vcdl_block: t_0 / t_cell (%), budget 10
     - 34.2
     - 16.9
     - 32.9
     - -9.2 (fit unreliable)
   * - vernier_block: step, rising / falling data (ps)
     - 9.43 / 9.47
     - 9.68 / 9.68
     - 9.48 / 9.48
     - 9.77 / 9.67
   * - pfd_block: UP share at the fundamental
     - 0.126
     - 0.086
     - 0.133
     - 0.063
   * - pfd_block: in-phase offset (ps)
     - -5.80
     - +6.70
     - -3.79
     - +5.56
   * - pfd_block: DN share, line at half the fundamental
     - 0.624
     - 0.585
     - not run
     - not run
   * - cp_block: worst UP / DN mismatch over the window (%)
     - 4.4
     - 7.5
     - 8.3
     - 7.6
   * - cpbuf_stability: phase margin (degrees)
     - 83.6
     - 82.6
     - 83.6
     - 82.6
   * - tapmux_block: tap 9 / tap 10 against the reference path (ps)
     - -1.13 / +0.45
     - -1.36 / +0.13
     - -1.83 / +0.31
     - -0.17 / +0.21
   * - dsm_cosim: clock to SEL (ns), window at least 1.94
     - 0.372
     - 0.239
     - 0.400
     - 0.170
   * - thermo_block: wrong outputs
     - 0
     - 0
     - 0
     - 0
   * - lanebias_block: rail time constants N / P (ns)
     - 20.6 / 21.4
     - 12.5 / 11.6
     - 12.0 / 11.1
     - 21.4 / 22.4

3. Failures
===========

One block misses a figure at a crossed corner, and it stands in signoff/pending.

- The uncontrolled part of the cell delay reaches 34% of t_cell at ss_hot, against 10%, as at slow_cold.

The vernier's step over t_D stays within 9.43 to 9.77 ps at t_D = 526 ps, the dump-node follower keeps more than
82 degrees of phase margin, and the selector, modulator, decoder and lane filter work at all four corners. The
pump's start path still feeds 23.6 to 25.4 uA into C1 at VCTRL = 0.5 V at ff_cold_low, ss_cold_rc_low and
ff_hot_rc_high, because it releases only between 0.50 and 0.575 V. The loop passes there only while it starts,
and the start path must stay on that far, since the line carries no clock at 0.5 V at ss_cold_rc_low.
