VCTRL search of vernier_step left the window at fast_hot
========================================================

The first vernier_step run at fast_hot, on the extracted vernier, gave no figure. Its secant search for
t_D = 5 ns / 9.5 started from 1.0 V and 0.8 V, where the stage delay was 322 ps and 374 ps, and its next guess
fell to the 0.4 V floor. There no edge reached tap 5 within the 8.5 ns run, and every later measure failed.

Cause: the stage delay rises steeply near the lock point (0.61 V at fast_hot), so a secant through two points
far above it extrapolates much too low.

Fix: each secant step is held to 0.15 V and the search runs last 12 ns, with three more runs. The search then reached
0.612 V at fast_hot, and 0.709 V and 0.879 V at typical and slow_cold.
