Start-up stuck with the line near half a period
===============================================

With word 64 the startup bench at typical read a period ratio of 0.49 (clean-clone CI run of revision 2,
schematic). VCTRL had climbed from 0 V to 1.70 V and stayed there, with the line's total delay near 2.45 ns. The
same loop had locked at word 192. The lock bench of that run showed a related fault: at 160 ns, with the line 1.1
periods long, UP stayed on for four periods, VCTRL jumped from 0.74 to 1.09 V, and the full-code delay overshot by
11.5 % and was still drifting through the locked window (dither 2.4 ps).

Cause: reruns of both benches with the PFD's nodes saved showed three faults.

- The harmonic count was wrong at two transitions. Its legs were long NMOS pairs with full gate drive, so they
  worked in triode and their current grew with the voltage of SUM, while the reference leg sat at the mirror
  diode's lower voltage. One leg already pulled SUM to 0.6 to 0.9 V, and two legs (P9 sampled just after its edge,
  a line of 1.03 to 1.5 periods) tripped the threshold meant for three. A cut-down block bench with the taps at 1.1
  times the fundamental forced UP, as the lock bench did.
- The count was read while the samplers were still settling after the RREF edge, so SUM dipped on every edge and the
  forcing could block an FB edge.
- Once the line had passed the fundamental while UP was forced, the PFD paired each FB edge with the RREF edge
  before it, read the line as too long, and drove VCTRL to the rail. A tri-state PFD keeps whichever pairing it
  starts in, so nothing brought it back.

Fix: the harmonic block is static logic. Each high sample that follows a low one, with a high sample further up
the line, marks a second run of high samples, which a line of about one period never shows. The result is
registered in a kit flip-flop as RREF falls, so it holds for exactly one period and the sampler settling never
reaches the DN flop. An edge-skip detector reads P3, P5 and P7 low as RREF rises and P5 high as it falls, which
only a line shorter than two thirds of a period shows. Registered twice on the falling edge, it holds the UP flop
clear through exactly one RREF edge, after which each FB edge pairs with the next RREF edge and DN carries the
error. The block bench pfd_block gained two cases, taps at 1.1 times the fundamental (no forcing) and taps at half
the fundamental with FB half a period after RREF (DN must carry the long pulses).

The first clean-clone run with this fix stuck at slow_cold on the lock bench: from the preset state VCTRL stayed at
the rail with the line 0.63 of a period long (period ratio 0.63, step 5.9 ps). A rerun with the PFD's nodes saved
showed the harmonic register set through the whole run. At slow_cold P1 rises 165 ps before the sampling clock
(REFB leads RREF by the selector's reference path, and the clock buffers add 169 ps), so P1 was sampled high, and
P1 high followed by the run of P8 and P9 read as two runs. The one-shot of the edge skip had also been spent while
EN was low, because the short line already showed in the preset state. The count now uses P2 to P9 only (P2 is
sampled 173 ps after its edge there, and near lock P1's edge falls inside the latch aperture), and the skip's second
register takes its input only after release, so the skip fires once after EN rises.
