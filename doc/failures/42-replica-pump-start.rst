Slow climb from an empty filter with a replica-biased pump
===========================================================

The pump's reference was first a full replica of the VCDL's bias generator, floor resistor included, so that the
floor current would start the loop from VCTRL = 0. The startup bench at slow_cold then took about 350 ns to bring
VCTRL from 0 to 0.58 V, where the line first carries the clock, and VCTRL overshot to 1.43 V before it settled. At
450 ns the loop had not settled, and the period ratio could not be read.

Cause: the floor current at slow_cold is 2 uA, so the pump started at about 10 uA and charged the 6 pF filter at
under 2 mV/ns. The pump current then rose with VCTRL, to 22 mV/ns near lock, while the harmonic block was still
forcing UP, which made the overshoot.

A start path that fed the pump's reference did not help at typical. There the line passes no edge at VCTRL = 0, so
REFB and RREF stayed high and the PFD never asserted UP, and VCTRL stayed at 0 for 200 ns until the floor current
let an edge through. The loop then overshot to 1.70 V, where the total delay is near half a period, and stayed
there with a period ratio of 0.513.

Fix: the replica leaves out the floor resistor (its reasons are in the note on the loop gain spread), and a start
path charges C1 directly while VCTRL is below an NMOS threshold, with no help from the PFD: a poly resistor switched
by an NMOS whose gate is driven by a detector on VCTRL (a strong NMOS against a weak long PMOS). Above the threshold
the switch is off, so the start path adds nothing at lock.
