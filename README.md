# lirva-deskew

lirva-deskew is the receive-lane deskew delay of a four-lane optical link on SKY130 1.8 V devices. A data edge on
DIN leaves DOUT later by CODE times a 10 ps step, for a full scale of 150 ps over a 4-bit code. The step is held by
a delay-locked loop on the 200 MHz reference. A first-order delta-sigma modulator dithers the loop's phase selector
between taps 9 and 10, so the loop locks the stage delay of a current-starved line to a fractional tap count set by
an 8-bit word.

Every stage of the lane's vernier line is one current-starved inverting cell, and CODE switches a small load dC
onto the node of the first CODE cells. The delay line of the loop is built from the same cell with dC held off,
two cells a stage, so the step follows the locked stage delay at every corner and only dC's own matching enters
the step.

```
 REF --[buffer]--+--> VCDL: pre-stage, 11 stages of 2 cells ---------P9,P10--> TAPMUX --FB--> PFD --UP/DN--> CP --C1--R--C2
                 |                   | P1..P9 (harmonic block)   P10B          ^ SEL     ^ RREF                     | VCTRL
                 +--REFB-------------|---------------------------|-------------+---------+                          v
                                     |                           +--> DSM (WORD) --> kit flip-flop --> SEL   bias generator
 EN ----------------------------------------------------> PFD: synchroniser, preset, harmonic block               | VBN, VBP
 CODE --> THERMO --T[15:1]--+        VBN,VBP --> LANEBIAS --VBNF,VBPF--+                                    (to other lanes)
                            v                                          v
 DIN -----------------> VERNIER: 15 x (starved cell, dC switched by T[k]) --------------------------------------> DOUT
```

The datasheet is doc/datasheet.rst, the design review doc/design_review.rst, the crossed-corner runs
doc/crossed_corners.rst, and the notes on each design failure met while building are in doc/failures/.

## Results

The rows of the specification below come from one clean-clone run of `.ci/run` on this revision (WORD = 64),
beside a copy of the shared folder, with an empty HOME on the 8-core machine. The whole-circuit rows ran on the
schematic netlists, with the lanes' vernier from its schematic, so the vernier's layout does not enter them. The
vernier_step row ran on the extracted layout of the vernier core, in a later `signoff run signoff/vernier.toml` on
the same machine after the row was redrawn with its stages interleaved in pairs. That run was not made from a
clean clone. No figure comes from the model, which is not built yet.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| function_typical | mean step at typical (ps) | 9.5 to 10.5, typical only | 10.261 |  |  | met |
| function_corners | period ratio from the tap spacing | 0.98 to 1.02 | 0.9971 | 1.0107 | 0.9998 | met |
| lock | lock time from EN (ns) | at most 500 | 332.0 | 274.6 | 161.9 | met |
| step | mean step, worse edge (ps) | 9.5 to 10.5 | 10.261 | 10.295 | 10.211 | met |
| supply | shift under the 50 mV square wave (ps) | at most 6 | 3.49 | 3.00 | 2.77 | met |
| dither | full-code peak to peak after lock (ps) | at most 2 | 2.43 | 2.80 | 0.60 | open |
| power | IP supply, locked (mW) | at most 3, typical only | 3.247 |  |  | open |
| stability | overshoot of the full-code delay (%) | at most 10 | 11.55 | 3.15 | 7.32 | open |
| startup | period ratio from an empty filter, EN high | 0.98 to 1.02 | 0.4916 | 1.0166 | 0.9957 | open |
| linearity | largest DNL, 8 fixed-seed samples (LSB) | at most 0.5 | 0.051 to 0.089, all monotonic |  |  | met |
| vernier_step | step of the extracted vernier at t_D = 5 ns / 9.5 (ps) | 9.5 to 10.5 | 9.794 | 9.517 | 9.704 | met |
| agreement | model against transistors (ps) | at most 1 | not built |  |  | open |
| logic rows | modulator bench, setup, hold, route |  | not built |  |  | open |

The lock bench runs at reltol 3e-4, and its edge-to-edge noise (0.21, 0.11 and 0.13 ps at the three corners) is
part of the dither figure. Step sigma over the 8 linearity samples reads 0.30 to 0.48 ps, and the LSB 10.16 to
10.40 ps. The planted start-up fault cannot be judged yet, because the clean design misses the startup row at typical.

In the vernier run the planted layout fault is caught by LVS, and signoff/vernier.toml ends SIGNOFF PASS with zero
DRC errors in Magic's full rules and KLayout's deck, LVS matched on 234 devices and 21 ports, 863 fF of extracted
wiring and 7,084 um2. The row shares one load block between the two stages of each pair, with the load units and
dC of both stages on one centroid (datasheet section 6.4). Each stage node carries 12.9 fF of extracted wiring in the
odd stages and 13.4 fF in the even ones, against 11.4 to 11.7 fF when the stages stood one after the other. The
step at slow_cold moved from 9.579 to 9.517 ps with the new row and is now 0.017 ps above its limit. The steps of
the rising and falling data edges are 9.794 and 9.833 ps at typical, 9.517 and 9.567 ps at slow_cold, and 9.719
and 9.704 ps at fast_hot.

`signoff run` runs only the benches that a row uses. The block benches (vcdl_block, pfd_block, cp_block,
cpbuf_stability, tapmux_block, dsm_cosim, thermo_block, lanebias_block) and code_change are therefore not run in CI.
They run with `signoff sim signoff/deskew.toml BENCH --corner C`, and at the crossed corners with `make crossed`
(doc/crossed_corners.rst). The rows not met, and the project's own figures not met, are in signoff/pending.

The clean-clone run took 34.5 minutes of wall time (2,067 s) and at most 159.9 CPU minutes of simulation, summed
from the 20 run logs by `make cputime`, where three vernier_step logs had no CPU line and count their wall time. The
vernier's DRC, LVS and extraction took 14 s more. A 2-core machine needs about 80 minutes for the simulations.
That run ended SIGNOFF FAIL for signoff/deskew.toml because the pending list still named rows that it met
(function_corners, lock, supply) and lacked power, stability, startup and the start-up fault; the list was then
set from its figures. The CPU sum failed to read the start-up fault's own summary log, which `make cputime` now
reads through; the sum above is from that fixed command on the same run's logs. The later vernier run took 5.1
minutes of wall time and 14.1 CPU minutes of simulation over its three vernier_step logs.

The plots are doc/plots/lock_typical.png (the lock at typical from the clean-clone run) and doc/plots/vernier_layout.png
(the left end of the drawn vernier row up to the first stage pair, from the layout that the vernier run judged).

## Commands

Two commands need no other set-up on a machine with the tools below:

| What | Command |
|---|---|
| Main job: the whole-circuit lock bench at typical, with its plot in doc/plots/lock_typical.png | `make lock` |
| Tests of the measurement package | `make test` |

Other targets: `make all` builds the xschem netlists, the modulator's Icarus model and the layout; `make signoff`
runs the sign-off of the whole circuit; `make cputime` sums the CPU minutes of the last sign-off runs; `make trim`
searches the modulator word at typical and rewrites benches/word.inc; `make crossed` runs the block benches at the
crossed corners. CI runs `.ci/run`, which installs what it needs, builds, tests, runs `signoff run` on each
configuration in signoff/, sums the CPU minutes and prints signoff/pending.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), and ngspice 45 with
its XSPICE code models and Icarus support (d_cosim, ivlng), xschem, Magic, Netgen, KLayout, Icarus Verilog and the
sky130A kit under `$PDK_ROOT`. Python 3.11 with the packages pinned in requirements.txt runs the measurements and
tests.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the pending list, signoff/pending, which CI prints. That list holds each row not yet met,
with its best figure so far, and each row, cell and planted fault not built yet.
