Per-cycle loop gain spread over the corners
============================================

The per-cycle gain of the loop is the fraction of a phase error that one reference cycle corrects,

    G = I_cp x N_eff x K_VCDL / (C1 + C2)

with K_VCDL the slope of the stage delay against VCTRL at lock. The first cut took the pump current from a poly
resistor reference, and the block figures gave G of 0.13 at slow_cold and 0.37 at fast_hot, against a range of
0.2 to 0.4 at every corner.

Cause: the pump current and the line's gain moved the same way. The resistor reference gave 70 uA at slow_cold and
130 uA at fast_hot, and K_VCDL rose from 1.14 to 1.76 ps/mV over the same corners, a product spread near 2.8.

Fix: the pump's reference is a replica of the VCDL's control branch on VCTRL (the same low-threshold diode, control
device and degeneration), and the pump carries a fixed multiple beta of the replica's current. A starved line has
t_D close to k / I, so K_VCDL = t_D (1 - t_0 / t_D) (dI / dVCTRL) / I, and with I_cp proportional to I the gain becomes

    G = beta x T x (1 - t_0 / t_D) x (dI / dVCTRL) / (C1 + C2)

in which the cell's current and its spread cancel. What is left is the slope of the degenerated generator, the MIM
corner and the cell's uncontrolled delay t_0. The replica leaves out the VCDL's floor resistor, because the floor
current is 7% of the cell current at lock at slow_cold and 31% at fast_hot, and a pump that followed it would carry
the cell's spread back in. With VCTRL below an NMOS threshold the replica is off, so a start path (a poly resistor
switched by a VCTRL detector) charges C1 until VCTRL rises.

With the first delay cell the range needed about 8.7 times the replica current on the first cut's 6 pF filter, over
200 uA at lock. With the first cut's pump devices cp_block at slow_cold read the UP source limited to 177 uA while
DN reached 338 uA at the top of the window, and with every pump device doubled in width the UP source still gave 6%
less than DN at 0.9 V and the startup bench at slow_cold did not settle in 550 ns (VCTRL swinging between 1.2 and
1.5 V). The filter was halved instead (C1 2.5 pF, C2 0.5 pF, the ladder resistor unchanged) with 4.35 times the
replica current, which keeps the pump near 90 to 110 uA at lock and the first cut's device sizes.

The redrawn delay cell then needed the generator re-centred, with the degeneration cut from 24 to 9 squares in the
generator and the replica alike, and beta was set to 1.125 for that slope (see the note on the lock window). The
figures below are computed from vcdl_block on those netlists: the lock VCTRL at t_D = 5 ns / 9.75 by interpolation,
K_VCDL from a quadratic fit of t_D against VCTRL over the neighbouring points, the generator current at lock less
its value at VCTRL = 0 (the floor), C1 + C2 at its nominal 3 pF and N_eff = 9.75 (WORD 192).

=========  ==========  ========  ============  ==========  =====
Corner     lock VCTRL  I_cp      K_VCDL        t_0/t_cell  G
=========  ==========  ========  ============  ==========  =====
slow_cold  0.923 V     61 uA     1.02 ps/mV    34 %        0.20
typical    0.828 V     66 uA     1.42 ps/mV    20 %        0.30
fast_hot   0.784 V     78 uA     1.60 ps/mV    3.5 %       0.41
=========  ==========  ========  ============  ==========  =====

The spread of 2.0 between the corners is now set by the cell's t_0 at slow_cold, which leaves a third of the cell's
delay outside the bias's control there, and no choice of beta puts both corners inside 0.2 to 0.4 with margin. The
range gains margin once t_0 / t_cell is near its budget of 10% at every corner.
