==========================================
Deskew Delay: Design Review of the Plan
==========================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A
second reading of the plan added two cases (S1 and S2). The table below keeps each finding, its severity, the fix
that the design carries and the test or run of this project that covers it. A row whose run has not been made yet
says so, and its figure stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 32 25

   * - Case
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - R1
     - A PLL-style filter (R in series with C1, pump on C2) gives a per-cycle eigenvalue of -1.7 and a growing
       period-2 mode.
     - fatal
     - Ladder filter in ``cp``: the pump drives C1, R runs to C2, VCTRL is taken across C2, no zero.
     - ``lock`` bench rows stability, lock and dither at every corner.
   * - R2
     - A MIM dC moves the step from 7.8 to 12.5 ps with the capacitor corner.
     - fatal
     - dC and C_X are both NMOS gate units of one size (0.42/0.15), so they follow the MOS corner together.
     - ``vernier_block`` (step over t_D at three corners); ``lock`` row step at every corner.
   * - R3
     - The uncontrolled delay t_0 of a two-inverter stage lowers the step by 7 to 9.5% at slow_cold.
     - serious
     - The VCDL stage is the vernier fast cell itself (M = 1) with C_X on both nodes, so both share one I(V).
     - ``vernier_block`` ratio of step to t_D at three corners; ``lock`` row step.
   * - R4
     - The modulator clocked from P11 leaves 1.39 ns for SEL, less than a real buffer and flop take.
     - fatal in silicon
     - Clocked from P10 through a kit buffer; SEL is a flop output delayed 1.0 ns in co-simulation.
     - ``dsm_cosim`` (clock to SEL); ``lock`` bench at every corner; logic_setup row (pending).
   * - R5
     - A range stated at VCTRL = VDD puts the pump's UP source in triode at lock.
     - serious
     - Lock window VCTRL 0.5 V to VDD - 0.5 V checked on the loaded VCDL.
     - ``vcdl_block`` (td_top_ps at slow_cold, td_bottom_ps at fast_hot); ``cp_block`` saturation window.
   * - R6
     - Preset through R leaves C1 at 0.57 V, and a ratio read from RREF to FB cannot see a 2T lock.
     - fatal
     - PRESET switches on C1 and on VCTRL; lock read from the tap spacing N_eff x (t_P10 - t_P9) / 5 ns.
     - ``startup`` bench (filter at 0 V, EN at 100 ns); rows function_corners and startup.
   * - R7
     - After a loss of REF the filter drains and nothing re-arms the preset.
     - serious
     - The datasheet requires EN to be cycled after any interruption of REF.
     - ``startup`` bench, which starts from that drained state.
   * - R8
     - Power and supply rows fight over one supply; the lane budget had no margin.
     - serious
     - Two supply sources with the same square wave; power read from the IP's own source; gated cells.
     - ``lock`` rows power and supply; ``vernier_block`` energy per edge.
   * - R9
     - Dither was budgeted at word 128 only; short code holds sample the pattern's phase.
     - serious
     - Word kept between 64 and 192 on a grid of 16 (see S2); each code held 4 cycles.
     - ``trim``; ``lock`` row dither; ``linearity`` bench.
   * - R10
     - Stability read after the lane filter hides a period-2 mode.
     - serious
     - Overshoot read on VCTRL across C2.
     - ``lock`` row stability (overshoot_pct from VCTRL).
   * - R11
     - Faults rerun at every corner push CI past its time.
     - serious
     - Circuit faults aimed at typical-only rows or the startup bench; layout fault caught by LVS.
     - Faults not built yet (pending); CI wall time recorded in the README.
   * - S1
     - Averaging rising and falling edges hides a 10.8 / 9.2 ps step split and 25 ps of pulse-width distortion.
     - serious
     - Every relative-delay figure is measured per edge direction and the worse is reported. The vernier stage
       inverts, so a data edge meets rising and falling cell edges in turn and a per-stage split cancels along
       the line.
     - ``tests/test_lock.py`` (162 / 138 ps case); ``lock`` figures ``*_rise`` and ``*_fall``.
   * - S2
     - An 8-bit first-order pattern can take 256 cycles to repeat, beyond the 100 ns dither window.
     - serious
     - The word is restricted to multiples of 16, in the trim and the datasheet, so the pattern repeats within
       16 cycles (80 ns). The trim grid costs at most 0.33% of step.
     - ``benches/trim.py`` grid; ``lock`` row dither over 600 to 700 ns.
