Lane bias drift read as DNL in the lane-alone sweep
====================================================

The first linearity bench read the lane's output against its own input, after 100 ns at code 0. At typical with
no mismatch (schematic, revised VCDL locked at VCTRL = 0.495 V, word 192) it gave a DNL of 0.34 LSB, where the
steps of an unmatched line should agree within a few hundredths. The code-0 delay rose by 75 ps in the first
120 ns and was still rising by 0.3 ps a nanosecond when the sweep began.

Cause: the transient starts from an operating point with DIN still, and the lane filter then settles over more
than 100 ns to the bias of a switching line, with a time constant near 60 ns. A drift that slows from code to
code adds a different amount to every step.

Fix: the bench reads the lane against a second line and filter at code 0 on the same bias, as the lock bench
does, so the drift is common to both and the sweep starts at 30 ns. Waiting for the filter instead would have
cost about 200 ns of simulation in each of the 8 samples. The next run, on netlists rebuilt meanwhile (VCDL locked
at VCTRL = 0.633 V), gave a DNL of 0.063 LSB with no mismatch.
