Tap buffers gave the loop a 5% static offset
=============================================

The first whole-circuit lock run at typical locked with period_ratio = 1.052, outside the 0.98 to 1.02 of row
function_corners. The tap spacing was 5% longer than 5 ns / N_eff.

Cause: REFB was taken from a tap-buffer copy driven by the sharp REF buffer, while every tap buffer sees the slow
starved ramp of a stage output. FB therefore carried about 250 ps more buffer delay than RREF, and the loop
shortened the line to make it up.

Fix: a pre-stage (stage 0, identical to the others) now drives stage 1 and the REFB tap buffer, so RREF and every
tap leave through the same buffer on the same ramp.
