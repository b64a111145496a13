Power over its budget at typical
================================

The lock bench read power_mw 3.247 at typical (schematic lanes, word 64, clean-clone CI run of revision 2), against
the specification's 3 mW. A scratch bench (build/work/breakdown.sp, kept out of the repository) ran the IP's blocks
at typical with VCTRL held at its locked value (0.794 V through 100 ohm), the 200 MHz clock at REF and DIN through
50 ohm, code 15, and each block on its own supply source. It read 3.240 mW over 100 to 200 ns:

==========================================================  =====  ==========
Block                                                       uW     after fix
==========================================================  =====  ==========
VCDL cells, starved inverter and node (27, then 24)         1075   954
VCDL cells, tap inverter inside the cell                    44     38
VCDL tap buffers (13, then 11)                              221    145
VCDL REF buffer                                             26     26
Bias generator                                              301    226
Tap selector                                                94     87
PFD: flip-flops, reset path, drivers, EN synchroniser       193    193
PFD: harmonic block                                         166    164
Pump replica branch                                         96     24
Pump reference branches and cascode feeds                   96     48
Pump sources and switches                                   144    143
Pump follower                                               29     32
Modulator buffers and select flip-flop                      12     12
Vernier cells, starved inverter and node (17)               691    691
Vernier cells, tap inverter inside the cell                 31     31
Vernier input and output buffers                            23     23
Lane bias filter, select drivers, decoder                   0      0
Total                                                       3240   2837
==========================================================  =====  ==========

Cause: the delay cells take 1.8 mW, about 40 uW each for a 60 fF node swung once a period, and they carry the
step. Of the rest, about 0.45 mW did no timing work. The generator's control branch and the pump's replica of it
drew 55 and 53 uA, though they only turn VCTRL into a current that is copied. The pump's reference branches and the
feeds of its cascode diodes drew 53 uA for 16 uA units. The last three cells of the delay line (stage 12 and the
dummy) and the buffers of taps 11 and 12 drew about 150 uW for taps that only the selector's dummy loads used, once
the modulator was clocked from tap 10. The tap buffers' output inverters were 2/1 um for about 15 fF.

The VBN and VBP branches were not cut. Their diodes set poles at 11 and 4.6 MHz on the cell bias rails (AC from
VCTRL with the lanes' filters as load), inside a loop whose per-cycle gain of 0.35 puts its crossing near 11 MHz,
and halving their current would halve both poles while the stability row is open. The pump current, the cells,
the PFD and the selector were not changed either.

Fix:

- The generator's control branch runs at a quarter current at the same densities (MPL 3 um, MNC 5 um, RDEG 39.5
  squares, which is four times the old resistance with its head, RF four times), and MPM copies it four to one with
  one MPL a finger, so VBN and VBP are unchanged (0.9747 and 0.4761 V, 57.4 and 54.3 uA at VCTRL = 0.794 V).
- The pump's replica is again a copy of that branch (13 uA). MPR gives half the old unit (8 uA), its width set so the
  pump carries its old current at lock, and the reference branches are halved with the pump's fingers split to the
  new unit width (ten fingers at the old total width), so the mirrors stay one finger to one finger.
- The cascode feeds R2 and R3 are twice as long with their diodes, which holds vbnc and vbpc within 9 mV at half the
  current. The follower keeps its 16 uA: at 8 uA the dump node slews at 5 mV/ns, and cp_block's offset at 0.7 V,
  read 36 ns after the step up from the 0.5 V level, was -83 ps against -26 ps at 16 uA (-11 ps before the cut).
- The line ends two cells after tap 10, as tap 12 ended before, and P11 and P12 are held low. Taps 11 and 12 lose
  their buffers.
- The tap buffers' output inverters are 1/0.5 um, the copy the same.

The breakdown then reads 2.837 mW (-402 uW). On the block benches at typical: vcdl_block's lock VCTRL 0.816 to
0.814 V and gain 1.070 to 1.059 ps/mV; t_0/t_cell 20.1 to 18.7%, which comes from the bench's current proxy
(the control branch is now a smaller share of the idle current) and not from the cells, whose VBN and VBP branch
currents agree within 0.3% at 0.8 and 0.9 V. The slope of the nine-stage delay at 0.8 V is 1.424 to 1.440 ps/mV
and the pump current at lock 78.25 to 77.74 uA, so the per-cycle gain moves from 0.344 to 0.345. The pump's lock
offset reads -0.86 to -0.82 ps, and its UP/DN mismatch over 0.7 to 0.9 V 0.95 to 2.06%. cp_block: offset at the
top of the window -45 to -55 ps, idle supply 279 to 197 uA; its bottom-of-window figures were already off the
window (DN below zero at 0.5 V) and stay so. cpbuf_stability is unchanged (83.0 degrees, the same follower).
vernier_block: step over t_D 18.56 / 18.52 to 18.52 / 18.48 per mil on rising / falling data, lane power 0.717 mW
unchanged. lanebias_block and thermo_block are unchanged, because the lane is.

The lock bench at typical (build/work/lock_typ, schematic lanes, word 64) then reads power_mw 2.839, against 3.247
before: step_ps 10.279 (10.261), psr_ps 3.49 (3.49), lock_ns 320 (332), period_ratio 0.994 (0.997), overshoot_pct
11.2 (11.55) and dither_ps 1.15 (2.43), with edge_noise_ps 0.17 (0.21). The step and the period ratio move mostly
with the shorter line: its last cells switched while stages 1 and 2 of the next period did, and their kick on the
shared bias rails lengthened those stages. At a fixed VCTRL of 0.8 V, with the selector and the PFD as loads, the
P1 to P2 spacing is 1.8 ps shorter and P9 to P10 3.3 ps shorter without them, while the new generator and the new
tap buffers each move both spacings by under 0.1 ps. The loop holds the sum of the stages to the selected tap, and
the period ratio, read from P9 to P10, moves by -0.3% and the step by +0.18%. The dither figure should not be read
as a gain of the cut: in the locked window of this run the full-code delay still drifts by about 1 ps over 80 ns as
the loop settles, and that tail, not the modulator, sets its peak to peak; the run before locked 12 ns later.

Not made, and recommended where the sheets are being changed elsewhere. The PFD's harmonic block takes 166 uW and
its detector 193 uW: the harmonic block's legs and their 2.5-unit mirror could run at half current (channel length
doubled, ratio kept), and its samplers could be clocked on every fourth reference edge, if the startup bench allows
it, for about 100 uW; the four pump-switch drivers (5.5/2 um) drive about 15 fF each and could be halved. The
selector's dummy loads on P1 to P8 match taps that the loop does not time, for about 30 uW.
