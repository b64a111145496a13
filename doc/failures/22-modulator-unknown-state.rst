Modulator stuck at tap 9 in the start-up bench
===============================================

The startup bench holds EN high from the start, so RSTN never goes low. Its first runs at slow_cold settled with a
period ratio of 1.094 and a tap spacing of 561 ps, and 9 x 561 ps = 5.05 ns: the loop held tap 9 on every cycle.
dsm_cosim with RSTN high from the start read no SEL edge at all, and an .ic that holds RSTN low for the operating
point did not reach the RTL.

Cause: the accumulator and the reset synchroniser were four-state. With no reset edge Icarus kept them unknown,
the bridge passed the unknown next state as mid-supply, and the select flip-flop never changed.

Fix: the RTL stays four-state, so its reset test still sees an unknown output. The co-simulation runs it under a
power-up wrapper (benches/dsm_powerup.sv) that starts the reset synchroniser cleared, a level that a register in
silicon may come up at, so the synchroniser releases the accumulator two clocks later, as it does after EN. With EN
held high after a loss of REF the accumulator keeps whatever it held. dsm_cosim checks that the accumulator is
cleared whenever RSTN is low.
