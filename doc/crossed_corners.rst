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

The figures below come from one run of the nine block benches at the four corners (``signoff sim
benches/crossed.toml``, the command of ``make crossed``) on the schematic netlists of commit "README results from
the clean-clone run of the P2-to-P9 count", the tree that passed CI. The vernier_block figures are read at t_D = 5
ns / 9.5, 10 to 17 ns after the operating point, as the bench then did. The PFD's start-up cases were then part of
pfd_block and are now the pfd_start bench; the crossed corners have not been run again since. An earlier run on revision 2, before the harmonic count, the power cuts, the pump's current and the lane
filter changed, had the PFD force UP at the fundamental at ss_hot and lose the DN pulse at ff_cold_low (failure note
"Start-up stuck with the line near half a period"), and the pump bench read the start path as DN current (failure
note "Start path read as DN current at the bottom of the window").

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - ss_hot
     - ff_cold_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - vcdl_block: locked VCTRL (V)
     - 0.882
     - 0.781
     - 0.838
     - 0.852
   * - vcdl_block: t_D at VDD - 0.5 V (ps), at most 470
     - 424.3
     - 307.8
     - 363.0
     - 263.1
   * - vcdl_block: t_0 / t_cell (%), budget 10
     - 33.1
     - 16.6
     - 33.3
     - -14.8 (fit unreliable)
   * - vernier_block: step, rising / falling data (ps)
     - 9.41 / 9.40
     - 9.57 / 9.51
     - 9.39 / 9.32
     - 9.67 / 9.51
   * - pfd_start: UP share at the fundamental
     - 0.125
     - 0.086
     - 0.133
     - 0.063
   * - pfd_start: UP share, taps at 1.1 times the fundamental
     - 0.125
     - 0.085
     - 0.132
     - 0.063
   * - pfd_start: UP share, taps at twice the fundamental
     - 0.902
     - 0.912
     - 0.903
     - 0.916
   * - pfd_start: DN share, line at half the fundamental
     - 0.624
     - 0.585
     - 0.632
     - 0.562
   * - pfd_block: in-phase offset (ps)
     - -5.77
     - +6.54
     - -4.16
     - +5.72
   * - cp_block: worst UP / DN mismatch over the window (%)
     - 8.0
     - 3.5
     - 40.3
     - 1.3
   * - cpbuf_stability: phase margin (degrees)
     - 83.4
     - 82.5
     - 83.2
     - 82.6
   * - tapmux_block: tap 9 / tap 10 against the reference path (ps)
     - -1.86 / +0.18
     - -2.29 / -0.03
     - -3.33 / -0.01
     - -0.22 / +0.11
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
     - 18.4 / 20.0
     - 11.6 / 9.6
     - 11.1 / 8.9
     - 19.1 / 21.5

3. Failures
===========

Three figures miss at a crossed corner, and each stands in signoff/pending.

- The uncontrolled part of the cell delay reaches 33% of t_cell at ss_hot and ss_cold_rc_low, against 10%, as at
  slow_cold.
- At ss_cold_rc_low the pump carries only 1.8 uA at the bottom of the window (0.5 V), beside 25 uA of start path,
  and cp_block reads a 40% UP / DN mismatch there. The loop locks at 0.84 V at that corner.
- The lane filter's rails settle 17% and 20% apart at ff_cold_low and ss_cold_rc_low, where the MIM capacitors are
  low against the starve gates, and 9% and 13% apart at ss_hot and ff_hot_rc_high.

The PFD's harmonic block forces UP with the taps at twice the fundamental and not at 1 or 1.1 times it, the edge skip leaves DN with the long
pulses, the dump-node follower keeps more than 82 degrees of phase margin, and the selector, modulator and decoder
work at all four corners. The vernier's step over t_D stays within 9.32 to 9.67 ps at t_D = 526 ps.
