CPU sum over its limit on a loaded machine
==========================================

CI's run of commit db5d033 summed 366.9 CPU minutes against the 180 that .ci/run allows, in 4,191 s of wall time.
A clean-clone run of the same commit on the 8-core machine summed 262.4 CPU minutes in 48 minutes, and a second
one, about two hours later, 355.8 in 65.5 minutes. The clean-clone runs before the last landing, on commits 1275a7e
and 1488902, summed 150.0 and 157.0 with the same benches but for vernier_step, which is shorter now.

Cause, in two parts. The machines differ: the same work summed 150 to 157 CPU minutes on the machine of the
landing and 223 to 367 on later ones; on the slower days a CPU-bound Python loop of a fixed count read 7.39 s alone
and 11.1 to 12.2 s with one to four other processes of this project beside it. And the run loads its own machine: ``signoff run`` starts as many
simulations at once as the machine has cores, and each run reads more CPU time the more run beside it, since they
share the caches and the memory. Side by side on one quiet machine, the same day, two clean clones of commit
42d6e6c read:

==========================  =======================  =====================
Part                        eight at once (default)  four at once (-j 4)
==========================  =======================  =====================
Sum of the 33 run logs      131.6 CPU minutes        95.3 CPU minutes
Wall time of the sign-off   1,565 s                  1,633 s
Lock bench, each corner     14.9 to 17.6             10.6 to 12.8
Linearity, each sample      3.2 to 3.9               2.2 to 3.1
Model bench, each corner    7.1 to 8.0               5.8 to 6.0
==========================  =======================  =====================

Both ended SIGNOFF PASS on both configurations; the run with eight at once gave every figure of the README's table
to the printed digit, and the run with four gave the same INL and jitter figures (its other figures were not kept).

Fix: .ci/run and ``make signoff`` pass ``-j`` with the machine's core count, at most four. The wall time stays
about the same, because the longest runs, the lock bench at each corner, also run faster. The model bench, which
had run three of its block benches at once inside its one slot, now runs them one after another, so that no more
than four simulations run at once (its figures at typical unchanged to the printed digit; its gain was not
measured apart).

Attempts, each read on this machine:

- signoff run with at most four simulations at once, on a day when the machine was loaded from outside: the
  linearity samples read 9.6 CPU minutes against 7.6 with eight at once, while the loop above read 11.2 s, so no
  gain could be told from the machine's load. Not kept then; kept now, after the side-by-side runs above on a quiet
  machine.
- The lock bench at reltol 1e-3 instead of 3e-4: its part before the locked window read 14.7 against 17.4 CPU
  minutes, at another load. Not kept: the gain could not be told from the machine's load, and the run was stopped
  before its locked window, so its effect on the edge noise was not read.
- The vernier_step bench at reltol 1e-3: 3.94 against 4.19 CPU minutes at typical (6 %). Not kept.
- Gear integration in the startup bench: 6.65 against 4.59 CPU minutes at typical. Not kept.

A second look, later the same day on the same machine, its cores idle apart from the runs named:

- One run alone reads twice the CPU time it read before the landing: the startup bench at typical, commit db5d033,
  read 5.24 CPU minutes alone, against 2.4 to 2.8 a run in the landed clean-clone runs (8.5 CPU minutes for the
  three corners and 14.2 for the six fault runs). Run side by side, it read 5.71 and 5.86 with two copies, 6.59
  beside three lock runs, and 6.72 to 6.97 with eight copies, so a full sign-off run reads about a third more than
  its runs would alone.
- ``.option bypass=1`` (the model skips a device whose terminal voltages have not moved): the startup bench at
  typical read 4.33 against 5.71 CPU minutes side by side, with a period ratio of 1.0081 against 1.0094; the model
  bench at typical read 15.8 CPU minutes against 22.1 in the full run of db5d033, but its pump current read 49.15
  against 51.29 uA, its cell offset 109.5 against 97.9 ps and its agreement 0.29 against 0.14 ps, and the model's
  rising-edge lock time was lost. Not kept: it moves figures.
- A larger maximum step: the lock bench at typical read 34.4 and 34.7 CPU minutes at 30 and 50 ps against 36.2
  at 20 ps, with the overshoot at 6.66 and 8.27 % against 6.21 % and the supply shift at 2.91 and 4.12 ps against
  2.89 ps; the linearity bench at 50 ps read DNL 0.63 and 0.70 LSB on the two samples that read 0.157 and 0.165 at
  20 ps, in 6.0 to 6.2 CPU minutes a sample; the startup bench at 100 ps read a period ratio of 1.0259 against
  1.0094 at 50 ps. The lock bench is paced by the circuit's edges more than by the step limit, and each bench's
  figures need its present step limit. Not kept.
- Gear integration, abstol 1e-11, vntol 1e-5 and chgtol 1e-15 on the first 40 ns of the startup bench, five runs
  side by side: 3,478 to 3,924 iterations against 3,564, and 0.527 to 0.679 CPU minutes against 0.570. Not kept:
  no gain beyond 8 %, and the two that gained loosen a tolerance.
- Kept: glibc's heap on transparent huge pages (``glibc.malloc.hugetlb=1`` in .ci/run and the Makefile). Each
  whole-circuit run holds about 1.2 GB; the startup bench at typical read 5.17 against 5.86 CPU minutes side by
  side, with the same iterations, time points and figures. The clean-clone run of commit f4f6a8f gave every
  figure of the db5d033 run again and summed 260.0 CPU minutes in 46.1 minutes of wall time, and that of commit
  65700e1 222.8 in 41.5 minutes.

Earlier reading, before the fix above was found: the benches' lengths are set by the rows that bind at the three
corners; the attempts above show the step and the tolerance moving figures, and no shorter window was run. The
start-up bench's window cannot move earlier: in the run of eight at once above, its period ratio at slow_cold read
1.32 from 220 to 280 ns, 1.046 from 240 to 300 ns and 1.0044 from 300 to 360 ns.
