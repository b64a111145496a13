CPU budget with the model, the stretch rows and the second circuit fault
========================================================================

CI had summed 157.6 CPU minutes before the model bench, the INL and jitter benches, the logic bench and flow, and
a second planted circuit fault were added. The model bench's first runs took 12.7 CPU minutes at typical (six block
benches and a 150 ns whole-circuit run), and the second fault reruns the startup row at three corners, so the sum
was heading for about 190 against the 180 CPU minutes that a 2-core machine can finish inside CI's 120 minutes.

Cause: the block benches ran as written for their own checks, some with a 2 ps or 5 ps maximum step and one with
five skews; the linearity bench's VCTRL search took six runs of 20 ns in every sample; the startup bench ran 300 ns
past its lock; and the lock bench's supply window ran at the tight tolerance that only the dither window needs.

Fix: the block benches' maximum steps went to 10 or 20 ps and their runs were shortened to what their measures read;
the vernier bench's search starts from the model bench's estimate and stops when converged; the linearity search is
a secant from either side of the typical lock (1.2 CPU minutes a sample from 2.0); the startup bench runs 360 ns
(window 300 to 360 ns); and the lock bench returns to xtrtol 7 for its supply window, whose edge noise can only
raise the supply figure (2.56 ps at typical in the run below, 2.78 ps before), which cut the bench from 23.3 to 17.3
CPU minutes at typical. The clean-clone run of commit 1275a7e summed 150.0 CPU minutes over 33 logs in 28.7 minutes
of wall time on 8 cores.

The first secant search of the linearity bench ran 15 ns, which ends before the second REFB rise reaches tap 10
(REFB is inverted from REF, so its second rise comes near 9.9 ns), and every run of both samples failed to measure.
The search runs are 18 ns.
