Step over t_D drifts over the corners
=====================================

vernier_block on the schematic netlists, with the delay line held at t_D = 5 ns / 9.5 by a search on VCTRL,
gave the figures below for the cell with ten standard-threshold load units.

+----------------------------------------+---------+-----------+----------+
| Figure                                 | typical | slow_cold | fast_hot |
+========================================+=========+===========+==========+
| t_D (ps)                               | 527.5   | 526.3     | 526.2    |
+----------------------------------------+---------+-----------+----------+
| step, rising / falling data (ps)       | 9.86 /  | 8.51 /    | 10.37 /  |
|                                        | 9.83    | 8.52      | 10.24    |
+----------------------------------------+---------+-----------+----------+
| step over t_D, worse edge (per mille)  | 18.63   | 16.16     | 19.70    |
+----------------------------------------+---------+-----------+----------+
| rising against falling cell edge (%)   | 4.8     | 13.2      | 5.3      |
+----------------------------------------+---------+-----------+----------+

The ratio moved by -13.5% and +5.4% from typical, against a budget of 1.5%, and the rising and falling
cell-edge steps differed by more than 3% at every corner.

Cause: the cell's output starts to move when its input reaches the trip point of the input pair, and the
step is the charge that dC adds between the rail and the next cell's trip point. The trip point lies about
0.1 VDD past mid-rail at slow_cold and before it at fast_hot (46 ps late and 40 ps early against the input's
50% crossing in the chain below), so the window changes over the corners. Step over t_D stays constant only
where dC and the whole node charge alike over every window. In the old cell more than half of the node was
the next cell's input gates, junctions, overlap and wire, and the standard-threshold units left inversion
inside the rising window at slow_cold. Each unit also adds step to the opposite edge, by partial inversion,
which differs between the corners.

Attempts
--------

Each attempt ran in a seven-cell chain of the candidate cell (schematic-level netlist) on a diode-mirror
bias copied 1:1 to the starve devices, driven from a 50 ohm source with 50 ps edges, the stage delay held
at 263 ps by a search on the bias current, and dC switched in cell 5. The ratio is the mean step over t_D
at typical, and the drift is its change from typical. R - F is the difference of the rising and falling
cell-edge steps over their mean. t_0 comes from a fit of cell delay against 1/I over 0.8 to 1.25 times the
locked current, and Q is the supply charge of one cell per 5 ns at typical. Inputs are listed as PMOS / NMOS
widths in um (low threshold, L = 0.35 and 0.15 um), starve devices as PMOS / NMOS widths at L = 0.5 um.

===  ========================================  ===========  ============  =====================  ============  ====  ====
No.  Cell                                      Ratio        Drift slow /  R - F typical /        t_0 / t_cell  Q     I
                                               (per mille)  fast (%)      slow / fast (%)        (%)           (fC)  (uA)
===  ========================================  ===========  ============  =====================  ============  ====  ====
1    old cell: standard units 0.42/0.3 um,     19.43        -15.1 / +5.5  -5.0 / +2.8 / -10.8    35 / 52 / 19  56    103
     ten pairs, inputs 1.5 / 0.84, starve 24
     / 8
2    input PMOS 4.5                            15.45        -8.7 / -1.1   +20.2 / +4.6 / +22.8   23 / 37 / 7   77    127
3    inputs 4.5 / 1.68                         14.75        -7.1 / -2.2   +9.7 / -4.3 / +6.8     12 / 28 / -3  85    127
4    as 3, starve 48 / 16                      17.34        -10.1 / +9.7  -0.2 / -25.0 / -0.9    4 / 27 / -16  89    104
5    inputs 4.5 / 2.5, six pairs               17.55        -5.8 / -4.8   +5.3 / -13.5 / +1.2    3 / 22 / -11  80    106
6    as 5, cap_var_lvt 1/0.18 um units         22.55        -12.5 / +7.3  -2.7 / -2.1 / -7.3     19 / 33 / 8   108   190
7    as 5, starve 12 / 4                       15.44        -5.1 / -1.0   +17.5 / +10.7 / +7.7   12 / 33 / -1  75    121
8    as 5, starve devices next to Y, 528 and
     761 ps per edge at 200 uA (typical), not
     locked
9    inputs 9 / 4, four pairs                  11.45        +3.5 / -4.4   +23.5 / -3.2 / +17.9   1 / 19 / -9   114   161
10   as 5, shared starve drains                16.67        -4.5 / -3.8   +12.2 / -4.7 / +6.5    3 / 21 / -10  79    111
11   as 10, low-threshold units 0.42/0.35 um,  24.19        -3.9 / -5.2   +10.3 / +8.7 / -1.6    2 / 21 / -10  79    110
     five pairs
12   as 11, PMOS starve 12                     22.22        -3.6 / -1.5   +17.0 / +23.6 / -2.9   7 / 25 / -4   76    118
13   as 11, input PMOS 3                       28.58        -7.7 / -3.5   -1.9 / +2.1 / -15.8    5 / 23 / -9   68    93
14   as 11, NMOS units 0.5/0.15 um             21.21        -8.1 / -3.6   +32.4 / +47.0 / +10.0  1 / 20 / -11  77    106
15   as 11, starve 16 / 6                      22.58        -3.5 / -2.6   +14.5 / +16.7 / -1.7   5 / 22 / -6   76    116
16   as 11, input NMOS 3.5                     22.56        -5.6 / -4.7   +6.0 / +6.9 / -6.0     2 / 20 / -9   84    119
17   as 11, inputs 1.5 / 0.84, eight pairs     29.41        -12.9 / +4.0  -6.1 / +9.2 / -19.1    32 / 48 / 16  54    96
18   as 11, inputs 3 / 1.68, seven pairs       26.00        -7.3 / -1.7   +2.2 / +7.9 / -11.2    11 / 27 / -4  69    103
19   as 15, input NMOS 3.5                     21.19        -5.2 / -2.4   +9.2 / +14.1 / -6.3    5 / 22 / -6   81    125
20   as 19, input PMOS 6                       18.40        -2.6 / -2.0   +17.3 / +19.4 / +0.9   5 / 23 / -5   92    143
21   as 20, standard-threshold PMOS dC unit    14.77        -0.1 / -1.9   +31.0 / +17.3 / +17.9  5 / 23 / -5   92    143
22   as 20, NMOS dC unit 0.42/0.57 um, ten     19.13        -2.9 / -1.7   +2.3 / +7.0 / -8.1     13 / 35 / 1   106   185
     pairs
23   as 22, PMOS starve 18, so both starve     19.30        -2.7 / -2.1   +2.2 / +3.4 / -7.3     12 / 31 / 0   107   183
     devices are three times the loop bias
     diodes
===  ========================================  ===========  ============  =====================  ============  ====  ====

The kit's varactor gives about 2.3 fF for a 1 by 0.18 um unit, which is why attempt 6 needs more current.
Its model carries no process corner and no temperature, so the node follows the corners only through the
MOS parts, and the drift then follows t_0. Attempt 8 puts the starve devices' drains on Y, and the node
becomes too slow to lock.

The dC units were chosen by running attempt 20 with a single dC unit of each kind. The steps below, rising /
falling cell edge in ps, add nearly linearly, and a least-squares fit of the four kinds to equal 10 ps steps
picks a low-threshold PMOS unit with a low-threshold NMOS unit of 1.6 times its area (attempt 22).

=========================  ============  ============  ============
dC unit (one, L in um)     typical       slow_cold     fast_hot
=========================  ============  ============  ============
PMOS low threshold, 0.35   7.13 / 3.78   7.55 / 2.53   6.10 / 4.89
PMOS standard, 0.35        5.57 / 1.51   5.63 / 1.12   4.87 / 2.36
NMOS low threshold, 0.35   3.48 / 5.11   2.90 / 6.07   3.52 / 4.65
NMOS standard, 0.35        3.31 / 5.68   2.49 / 6.54   3.54 / 5.23
=========================  ============  ============  ============

Fix: attempt 23 is the cell in the schematic. Its inputs are wide low-threshold devices, its starve devices
are 18 / 6 um, and the node load is ten pairs of low-threshold units of the dC units' type. In the chain the
drift is -2.7% and -2.1%, and t_0 is 31% of the cell delay at slow_cold. vernier_block on the schematic
netlists gave the figures below with this cell.

+------------------------------------------+---------------+---------------+---------------+
| Figure                                   | typical       | slow_cold     | fast_hot      |
+==========================================+===============+===============+===============+
| t_D (ps)                                 | 527.5         | 527.5         | 527.4         |
+------------------------------------------+---------------+---------------+---------------+
| step, rising / falling data (ps)         | 9.79 / 9.77   | 9.52 / 9.53   | 9.72 / 9.62   |
+------------------------------------------+---------------+---------------+---------------+
| step over t_D, worse edge (per mille)    | 18.52         | 18.05         | 18.24         |
+------------------------------------------+---------------+---------------+---------------+
| rising against falling cell edge (%)     | 2.3           | 7.4           | 7.4           |
+------------------------------------------+---------------+---------------+---------------+
| lane power (mW)                          | 0.72          | 0.45          | 1.19          |
+------------------------------------------+---------------+---------------+---------------+

The ratio moves by -2.5% and -1.5% from typical, inside the 3% tolerance but not the 1.5% budget. The
cell-edge steps still differ by more than 3% at slow_cold and fast_hot, and t_0 is over 10%, so the step
and linearity rows keep their pending entries. The cell draws 1.8 times the old current at lock.
