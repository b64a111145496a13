Start path read as DN current at the bottom of the window
=========================================================

``make crossed`` gave cp_block a worst UP / DN mismatch of 397%, 1197% and 162% at ff_cold_low, ss_cold_rc_low and
ff_hot_rc_high, with the DN current below zero at VCTRL = 0.5 V. The same bench read 306% at typical, 945% at
slow_cold and 194% at fast_hot, and only ss_hot was clean at 4.4%.

Cause: the bench took the current into C1 during a pulse as that source's current. At 0.5 V the start path is still
on at six of the seven corners, because its detector releases the switch between 0.50 and 0.575 V (0.475 to 0.50 V
at ss_hot), and it feeds 19 to 31 uA into C1 with or without a pulse. DC operating points of the schematic pump with
C1 and VCTRL held at 0.5 V gave 25.5 uA of start current at ss_cold_rc_low, while the pump's own sources carried
5.03 uA each way, matched within 0.05%, with the DN cascode's drain at 0.50 V and the source's drain at 0.32 V,
both saturated, and cp_block read -21.2 uA of DN there. The replica is not near cut-off at 0.5 V, and leakage and
switch charge play no part.

The start path cannot move below the window. At slow_cold and ss_cold_rc_low, vcdl_block on the schematic finds
no clock through the line at VCTRL = 0.5 V and misses some of its edges at 0.5775 V, so there the loop has no edges
to act on and only the start path can lift VCTRL. Nor does the loop hold VCTRL near 0.5 V. It locks at 0.77 V or
above at every corner, the PFD drives UP wherever the line is slower than at lock, and at 0.5 V the start
current exceeds the full DN current at four of the seven corners.

Fix: cp_block now reads each pulse's current against the idle pump at the same level, so a current that flows with
no pulse is counted once, in idle_out_na. The window stays at 0.5 V to VDD - 0.5 V and the pump is unchanged. Over
the seven corners the UP and DN currents now match within 1.1% at the bottom of the window, and the worst mismatch
is 4.4% to 11.8% at the top, where the UP source is short of headroom. At the bottom, idle_out_na still reads the
start path at 19.5 to 31.2 uA at six corners, and offset_ps_bottom reads its charge as up to 30 ns of offset.
