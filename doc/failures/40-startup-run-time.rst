Start-up bench over its CPU budget
===================================

The startup bench (the DLL alone from an empty filter, 700 ns at a 20 ps maximum step) took 26 CPU minutes at
fast_hot on the schematic. Its row runs at three corners and the planted start-up fault reruns it at three more, so
the bench must stay near a few CPU minutes a corner.

Cause: the DLL held about 1,360 MOS devices, of which the PFD's harmonic block was about 470: nine kit flip-flops
sampling P1 to P9 and eight stages of a saturating counter built from kit XOR, OR and AO gates. The selector carried
four more kit flip-flops as dummy sampler loads on P10 to P12 and REFB. The run also went on for 400 ns after the
loop had settled.

Fix: each tap is now sampled by a static latch that is transparent while RREF is low, and the count is a current
comparison. Every neighbour pair of samples that differs sinks one unit of current from a summing node while RREF is
high, against a mirror of 2.5 units, so three transitions or more pull the node low. The first sampler's leg, with
both previous inputs tied high, is the reference unit. The harmonic block is 145 devices and the PFD 309 (from 642).
The dummy sampler loads in the selector are inverters of the sampler's input pair, which brings the selector to 162
devices (from 250) and the DLL to about 940. pfd_block gives the same UP share on a second-harmonic line as before
(0.90 to 0.92 at the three corners) and no forcing at the fundamental.

The bench runs 550 ns at a 50 ps maximum step and reads the period ratio from 490 to 550 ns. It sets xtrtol to 7,
because the co-simulation otherwise forces trtol to 1, and it prints its CPU time, which is 4.0 minutes at
slow_cold, 4.6 at typical and 5.0 at fast_hot.

The model bench and a second planted fault on the startup row later needed CPU time, and the loop by then settled
within about 250 ns at slow_cold (VCTRL within 4 mV of its final value by 300 ns in the clean-clone run of
commit b9259ff). The run was cut to 360 ns, with the period ratio read from 300 to 360 ns.
