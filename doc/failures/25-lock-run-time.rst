Lock bench over its CPU budget with the loose tolerance before the window
==========================================================================

The lock bench runs with ``set xtrtol=7`` up to 350 ns and with trtol 1 from there to its end at 520 ns, at reltol
1e-4 for the whole run. Each whole-circuit run has a budget of 25 CPU minutes. The timed runs at typical
(schematic, word 192) are listed below.

==================================  ===========  ==============  ==============  ===================
Circuit                             MOS devices  0 to 350 ns     350 to 520 ns   Edge-to-edge noise
==================================  ===========  ==============  ==============  ===================
first cut, reltol 1e-4              about 1,800  19.8 min        15.2 min        0.10 ps
first cut, reltol 3e-4              about 1,800  not split       not split       0.23 ps
revised loop and lane, reltol 1e-4  about 2,130  19.0 min        20.3 min        0.09 ps
==================================  ===========  ==============  ==============  ===================

The first cut at reltol 3e-4 took 23.7 minutes in all. The edge-to-edge noise is the RMS second difference of the
relative delay over the locked window divided by the square root of 6, worse edge.

Cause: device evaluation is 78% of the revised run (1,851 of 2,362 s), and 27% of its time points were rejected.
The revised lanes are smaller (362 devices each against 588), but the phase detector with its start-up counter
(642 devices) and the selector (250) grew by more than the lanes lost, so the loose part did not get faster. The
tight part costs 1.6 to 2 times as much per nanosecond as the loose part. At reltol 3e-4 the noise's peak to peak
over the 16 edges of the window would take most of the 1.0 ps dither budget, though not of the 2 ps limit.

Fix: the second lane's decoder, which only holds its T inputs low, is replaced by those levels, and reltol is set to
3e-4 for the whole run, about 0.68 times the CPU time of 1e-4 on the first cut. The numerical noise adds to the
dither figure and never takes from it, and the bench prints its edge-to-edge noise (edge_noise_ps) beside the
dither, so a reader can see how much of the figure it is. The loop's detector and selector are cut down as well.
