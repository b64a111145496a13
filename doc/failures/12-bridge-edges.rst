Co-simulation bridges with 1 ps edges tripled the run time
===========================================================

The modulator's dac_bridge first drove its kit buffer with 1 ps edges. An open-loop run of the line, the selector
and two lanes took about 15 minutes with the modulator and 5 minutes with SEL held.

Cause: each 1 ps analog edge forces the solver into tiny steps across the whole circuit.

Fix: the bridge edges are 100 ps. The kit buffer behind the bridge sets the edge that reaches SEL, so the circuit
sees the same signal, and the same open-loop run took 317 s.
