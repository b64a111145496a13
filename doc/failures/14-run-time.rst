Whole-circuit run time over its budget
=======================================

The budget allowed 12 CPU minutes for one whole-circuit lock run at typical (about 1,300 devices, 740 ns). The
circuit holds about 1,800 MOS devices with both lanes, the DLL and the kit cells, and the lock bench took 29
minutes at the default tolerance (first lock run, alone on the machine) and about 60 to 80 minutes with reltol =
1e-4 at each corner, with eight runs sharing the machine.

Cause: the time step follows the fast edges of about 43 active stages, at about 75 time points and 4 iterations per
simulated nanosecond, and the tight tolerance that the dither figure needs multiplies the points. Each co-simulation
event also cuts the step.

Fix: not made. Expansion of the kit's subcircuits was cut from 74 s to 2 s (skywaterpdk), and the modulator's bridge
edges from 1 ps to 100 ps. CI runs every row's bench side by side on the machine's cores, and its wall time is
recorded in the README.
