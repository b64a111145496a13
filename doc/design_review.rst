===========================
Deskew Delay: Design Review
===========================

1. Findings on the Architecture
===============================

The architecture was reviewed before design work by reviewers who had no part in it, working concrete cases by
hand. A second reading added two cases (S1 and S2). The table below keeps each finding, its severity, the fix that
the design carries and the test or run of this project that covers it. A row whose run has not been made yet says
so, and its figure stands on the pending list.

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
     - dC is gate and junction load inside the delay cell, and the VCDL node is the same cell's node, so their
       ratio follows the MOS corner together.
     - ``vernier_step`` on the extracted vernier at three corners; ``vernier_block`` (schematic, ``make crossed``);
       ``lock`` row step at every corner.
   * - R3
     - The uncontrolled delay t_0 of a two-inverter stage lowers the step by 7 to 9.5% at slow_cold.
     - serious
     - The VCDL stage is two lane cells, so t_0 enters the step and t_D alike; t_0 / t_cell is reported.
     - ``vcdl_block`` (t_0 / t_cell); ``vernier_step`` and ``vernier_block`` step against t_D; ``lock`` row step.
   * - R4
     - The modulator clocked from P11 leaves 1.39 ns for SEL, less than a real buffer and flop take.
     - fatal in silicon
     - Clocked from P10 through a kit buffer; SEL is the output of a kit flip-flop.
     - ``dsm_cosim`` (clock to SEL against the window); ``lock`` bench at every corner; logic_setup row.
   * - R5
     - A range stated at VCTRL = VDD puts the pump's UP source in triode at lock.
     - serious
     - Lock window VCTRL 0.5 V to VDD - 0.5 V checked on the loaded VCDL.
     - ``vcdl_block`` (t_D at both window ends); ``cp_block`` saturation window.
   * - R6
     - Preset through R leaves C1 at 0.57 V, and a ratio read from RREF to FB cannot see a 2T lock.
     - fatal
     - PRESET switches on C1 and on VCTRL; lock read from the tap spacing N_eff x (t_P10 - t_P9) / 5 ns.
     - ``startup`` bench; rows function_corners and startup.
   * - R7
     - After a loss of REF the filter drains and nothing re-arms the preset.
     - serious
     - The datasheet requires EN to be cycled after any interruption of REF, and the harmonic block (E3) brings
       the loop back to the fundamental from the drained state.
     - ``startup`` bench, which starts from that drained state.
   * - R8
     - Power and supply rows fight over one supply; the lane budget had no margin.
     - serious
     - Two supply sources with the same square wave; power read from the IP's own source.
     - ``lock`` rows power and supply; ``vernier_block`` lane power (``make crossed``).
   * - R9
     - Dither was budgeted at word 128 only; short code holds sample the pattern's phase.
     - serious
     - Word kept between 64 and 192 on a grid of 16 (see S2). The linearity bench holds the control voltage,
       so its codes sample no modulator pattern.
     - ``make trim``; ``lock`` row dither; ``linearity`` bench.
   * - R10
     - Stability read after the lane filter hides a period-2 mode.
     - serious
     - The row is read on the full-code delay (D7), and VCTRL's period-2 amplitude is kept as a figure of its
       own.
     - ``lock`` row stability and figure ``vctrl_p2_mv``.
   * - R11
     - Faults rerun at every corner push CI past its time.
     - serious
     - Circuit faults aimed at the startup bench or short block benches; the layout fault is caught by LVS.
     - CI's CPU minutes, summed from the run logs, in the README.
   * - S1
     - Averaging rising and falling edges hides a 10.8 / 9.2 ps step split and 25 ps of pulse-width distortion.
     - serious
     - Every relative-delay figure is measured per edge direction and the worse is reported.
     - ``tests/test_lock.py`` (162 / 138 ps case); ``lock`` figures ``*_rise`` and ``*_fall``.
   * - S2
     - An 8-bit first-order pattern can take 256 cycles to repeat, beyond the dither window.
     - serious
     - The word is restricted to multiples of 16, in the trim and the datasheet, so the pattern repeats within
       16 cycles (80 ns).
     - ``benches/trim.py`` grid; ``lock`` row dither over its 80 ns window.

2. Findings on the First Cut
============================

The first cut (word 192) was read as netlists and waveforms and its blocks were run at typical, with a mismatch
study of the vernier, a run-time study of the lock bench and a whole-circuit case in which CODE changes while the
clock passes. The architecture was revised (revision 2), and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 32 25

   * - Case
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - D1
     - Step sigma 3.4 ps, the difference of two independent 150 ps cells, 71% from their starve devices.
     - fatal
     - One starved cell per stage with dC switched in by T[k]. Starve mismatch leaves only a gain error.
     - ``linearity`` row (8 samples) and its step sigma figure.
   * - D2
     - Step over t_D spread 8.3% over the corners, from node context and a t_0 of 34 to 38% of t_D.
     - serious
     - The VCDL stage is two lane cells with the lane's node; t_0 / t_cell is reported.
     - ``vernier_step`` (extracted) at three corners; ``vernier_block`` (schematic); ``step`` row.
   * - D3
     - The VCDL locked just above threshold, with a steep gain that doubled at fast_hot.
     - serious
     - Bias generator degenerated by a poly resistor, locking near mid-window in strong inversion.
     - ``vcdl_block`` window ends; rows stability, supply and dither.
   * - D4
     - The startup bench never started from the longest-delay state, since the preset refilled the filter first.
     - serious
     - EN high from the start with C1 and C2 at 0 V; the harmonic block of E3.
     - ``startup`` row at every corner; ``lock`` figure ``harmonic_max``.
   * - D5
     - The trim's word rested on a run of the old pump, whose period ratio read 1.049.
     - serious
     - ``make trim`` rebuilds the netlists, rejects a run whose period ratio is outside 0.98 to 1.02, and
       commits its word with the run that found it. It is not a CI bench.
     - ``make trim`` (outside CI); row function_typical.
   * - D6
     - An ideal 1.0 ns delay stood between the modulator and the selector.
     - serious
     - A kit flip-flop clocked by the buffered P10 registers SEL; the RTL gives the next state.
     - ``dsm_cosim`` clock to SEL at each corner.
   * - D7
     - Stability was read on VCTRL, but the row is defined on the full-code delay.
     - serious
     - Overshoot of the full-code relative delay, worse edge.
     - ``lock`` row stability.
   * - D8
     - A code change while edges are in the line made a false DOUT pulse 129 ps wide.
     - serious
     - The switched-load stage has no selector in the signal path.
     - ``code_change`` bench (DOUT edges against DIN edges, shortest pulse).
   * - D9
     - The lane filter's bench load was a tenth of the lane's.
     - minor
     - The lane filter is loaded by the lane on its bench, with its rails matched at typical. The rails settle
       up to 22 % apart at slow_cold and fast_hot since the filter was cut to 1.2 pF per rail, which is listed in
       signoff/pending.
     - ``lanebias_block``.
   * - D10
     - The selector's tap-9 path pulled FB up through one PMOS, the others through two.
     - minor
     - The tap-9 path gets the same pull-up as the tap-10 and reference paths.
     - ``tapmux_block`` (FB and RREF delays for each tap).
   * - D11
     - CI took 76 minutes on 8 cores, about 230 on 2.
     - serious
     - ``set xtrtol=7`` outside the locked window, linearity on the lane alone, fewer lane devices, an early EN.
     - CI's CPU minutes, summed from the run logs, in the README.

3. Findings on Revision 2
=========================

Revision 2 was read by one reviewer working from the kit's model parameters and Liberty files.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 32 25

   * - Case
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - E1
     - Through an NMOS pass switch dC charges to VDD - V_th only and gives 11 to 53% of its charge to a falling
       node, so odd and even codes differ by up to 0.8 LSB.
     - fatal
     - A full-swing switch, and dC built to give equal charge to both edges.
     - ``vernier_step`` rising and falling data-edge steps (extracted); ``vernier_block``; ``linearity`` row.
   * - E2
     - An odd number of inverting cells per VCDL stage puts taps 9 and 10 in opposite polarity and locks 25% short.
     - serious
     - k = 2 cells per VCDL stage.
     - ``lock`` period ratio (function_corners row).
   * - E3
     - A single-tap harmonic detector misses a harmonic or pins VCTRL at VDD after preset.
     - serious
     - The PFD samples P1 to P9 on RREF and forces UP for a period when P2 to P9 show two runs of high samples
       (static logic, registered as RREF falls). A line shorter than two thirds of a period makes the PFD skip one
       RREF edge, which restores the fundamental pairing of FB and RREF edges.
     - ``startup`` row from VCTRL = 0 with EN high, ``lock`` row from the preset state, at every corner; the
       planted start-up fault.
   * - E4
     - The CI budget did not fit its own figures.
     - serious
     - At most 180 CPU minutes in all and 25 for each whole-circuit run, set from a timed run.
     - CI's CPU minutes, summed from the run logs, in the README.

4. Changes after Revision 2
===========================

The changes below were made while building and were not given to a reviewer. Each is listed with the case that
forced it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 32 25

   * - Case
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - F1
     - With a dfxtp_1 select register, clock to SEL took 0.94 ns at the kit's ss_n40C_1v60 Liberty with the 5 %
       derate before any clock buffer, and the stock flow's clock tree added 0.69 ns against the 1.0 ns budget.
     - serious
     - The select register is a dfxtp_2, clocked from the clock port ahead of a one-buffer tree for the other
       registers, in the flow and the transistor netlist alike (failure note "Select register clock to SEL").
     - ``dsm_flow`` (logic_setup and logic_hold rows).
   * - F2
     - The model bench, the INL and jitter benches and a second circuit fault did not fit the 180 CPU minutes.
     - serious
     - Shorter searches and windows, the lock bench's supply window at the loose tolerance, and a model bench that
       starts its whole-circuit run near lock.
     - CI's CPU minutes, summed from the run logs, in the README.
   * - F3
     - A supply edge between the two lanes' exits moved the drawn lanes' full-code delay 11.6 ps: select lines
       coupled into VBNF, and the output path was slow.
     - serious
     - Guard lines beside the bias rails, low-threshold output stages; slow_cold and fast_hot still miss (pending).
     - ``supply_drawn`` (``make drawn``).
   * - F4
     - With word 80 the drawn lanes' step reached 10.66 ps at typical devices, 1.98 V, -40 C.
     - serious
     - Word 128, set from the drawn lanes at the bounding corners; over four ripple phases its supply shift is
       below word 80's at each corner.
     - ``step_held``, ``step_drawn`` and ``supply_drawn`` rows (``make drawn``); ``vernier_step``.
   * - F5
     - The datasheet gave schematic-lane power, latency and code-change behaviour as the drawn macro's.
     - minor
     - Each figure names its lanes and data; the drawn macro's open items are listed.
     - ``doc/drawn_corners.rst``; signoff/pending.
