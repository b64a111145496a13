Pump offset from a dump node held away from C1
===============================================

The current-steering pump sent each source to C1 during a pulse and to a dump node held at mid-supply by a poly
divider between pulses. A block bench of lock-like cycles (UP and DN together for 400 ps every 5 ns, C1 held by a
source) gave a net charge per cycle that followed the distance between C1 and the dump node. At slow_cold it was
+4.1 fC at C1 = 0.5 V and -3.1 fC at 1.12 V, and at typical +8.6 fC at 0.5 V and -11.9 fC at 1.3 V. At the pump
currents of those corners that is +59 to -45 ps and +89 to -124 ps of static phase offset, which the loop makes up
with a standing phase error. Zero net charge fell where C1 equals the dump node, at every corner.

Cause: the cascode drains and switch sources of each side sit at the dump node's voltage between pulses. When a
pulse starts they move to C1, and the charge that moves them is taken from the pulse, from the UP side when C1 is
above the dump node and from the DN side when it is below.

Fix: the divider is removed and a unity-gain follower (low-threshold NMOS pair, 20 uA from the pump's own
reference) holds the dump node at C1, with the same 1.7 pF of decoupling. cp_block now reads the equivalent offset
over the lock window at every corner, and cpbuf_stability the follower's phase margin. The follower's input pair
loses its tail at the bottom of the window at slow_cold, where the offset is largest.
