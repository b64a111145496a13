Short whole-circuit run thrown off at its start
===============================================

The model bench starts its whole-circuit run with the loop filter at the VCTRL that the VCDL curve gives for
t_D = 5 ns / N_eff, so that only the static offset is left to remove. The first runs at typical (150 ns, schematic)
moved VCTRL from 0.804 V to between 0.744 V and 0.915 V within 20 ns, in either direction from run to run, and
the lane step was still 0.2 to 0.5 ps off the lock bench's at 150 ns.

Cause: at the operating point REF is low, so RREF and FB, which are inverted from it, sit high. The first RREF
rise comes from the first REF fall and the first FB rise one line delay later, so the detector opened a 5 ns UP
pulse (or, with its DN flop set from the operating point, a 5 ns DN pulse). The edge-skip and harmonic flops also
came up in either state.

Fix: the DN flop starts set and the skip and harmonic flops clear, and a 1 ns REF pulse ahead of the clock makes
the first RREF rise come 1.4 ns into the run, where it closes the DN pulse as at lock. A 0.5 ns pulse did not pass
the line. VCTRL then moves by about 40 mV, from the line's first edges, and settles by about 80 ns. The step read
from 120 to 150 ns stands 0.05 and 0.08 ps above the lock bench's locked window at typical (rising and falling
data edges), which the datasheet states with the agreement.
