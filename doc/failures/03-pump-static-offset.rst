Switch-in-source pump gave the loop a 5.5% static offset
=========================================================

The first whole-circuit lock run at typical locked with period_ratio = 1.052, and the first startup run gave 1.058,
both outside the 0.98 to 1.02 of rows function_corners and startup. 9.5 / 9 = 1.056, so the loop held the taps as
if tap 9 were always selected.

The first suspect was the tap buffers: REFB came from a tap-buffer copy on the sharp REF buffer while every real tap
buffer sees a slow starved ramp. A pre-stage (stage 0, identical to the others) was added so that RREF and every tap
leave through the same buffer on the same ramp, but the startup run still gave 1.058, so this was not the cause.

Cause: probing the locked DLL showed FB on average 341 ps late against RREF, with UP on for about 1.5 ns and DN for
0.8 ns in every two cycles. The pump had its switches at the rails. While a switch was off, the source and cascode
nodes drifted toward VCTRL, and each pulse spent its first few hundred picoseconds recharging them, more on the UP
side than on the DN side. The loop made up the lost UP charge with a standing phase error.

Fix: a current-steering pump. Both sources stay on and saturated, and a switch pair after each cascode sends the
current to C1 or to a dump node held near mid-supply by a poly divider with 1.7 pF of decoupling. The replica switch
devices in the bias branches were removed with the switches they copied. cp_block gives 97 uA each way with 0.95%
mismatch, and the startup run at typical then gave period_ratio = 0.9985, with FB 38 ps late on average. The
pre-stage was kept, since it keeps the REFB and tap paths equal.
