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
     - 0.620 (fails)
     - not measured
     - 0.133
     - 0.063
   * - pfd_block: in-phase offset (ps)
     - not measured
     - not measured
     - -3.79
     - +5.56
   * - cp_block: worst UP / DN mismatch over the window (%)
     - 4.4
     - 397 (fails)
     - 1197 (fails)
     - 162 (fails)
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

Three blocks stop working or miss a figure at a crossed corner. Each stands in signoff/pending.

- At ss_hot the phase detector's harmonic block forces UP for 62% of the time with the line at the fundamental,
  against 13% at ss_cold_rc_low, and the detector's own pulses are not seen. At ff_cold_low the DN pulse is not
  seen. The cause has not been found yet.
- cp_block reads a DN current below zero at the bottom of the lock window at ff_cold_low, ss_cold_rc_low and
  ff_hot_rc_high. The bench sweeps VCTRL with a source, while the pump's current now follows a replica of the
  VCDL's bias on VCTRL, so at the window bottom the replica is near cut-off. Whether the pump or the bench is at
  fault has not been found yet.
- The uncontrolled part of the cell delay reaches 34% of t_cell at ss_hot, against 10%, as at slow_cold.

The vernier's step over t_D stays within 9.43 to 9.77 ps at t_D = 526 ps, the dump-node follower keeps more than
82 degrees of phase margin, and the selector, modulator, decoder and lane filter work at all four corners.
