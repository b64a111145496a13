Step mismatch three times its budget
=====================================

A first linearity run at typical with two fixed-seed mismatch samples gave dnl_lsb = 0.66 and 0.74, over the 0.5
LSB of the linearity row, although both samples were monotonic. Single steps ranged from 3.4 to 15.5 ps, a sigma
of about 3 ps against the 1.0 ps of the mismatch budget, and the two lanes differed by 5 to 8 ps at code 0.

Cause: the selected cell's delay is about 150 ps, above the 80 to 120 ps budgeted for it, and its delay spread comes from
the starve devices (2 um2 NMOS, 12 um2 PMOS), the 0.15 um switch devices and the following gate's threshold. The
step is the difference of two such cells, so its sigma is about 1.4 times a cell's.

Fix: not made yet. The step sigma falls with the cell's own delay and with the square root of the device areas
that set it, so the mismatch work will trade a shorter cell and larger starve and switch devices against the
lane's power. The row stays on the pending list with its figure.
