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

The rows of the specification below come from one clean-clone run of `.ci/run` on commit "Harmonic count on P2 to
P9, since P1 leads the sampling clock at slow_cold" (WORD = 80), beside a copy of the shared folder, with an empty
HOME on the 8-core machine. The whole-circuit rows ran on the schematic netlists, with the lanes' vernier from its
schematic, so the vernier's layout does not enter them. The vernier_step row ran on the extracted layout of the
vernier core in the same run. No figure comes from the model, which is not built yet.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| function_typical | mean step at typical (ps) | 9.5 to 10.5, typical only | 10.360 |  |  | met |
| function_corners | period ratio from the tap spacing | 0.98 to 1.02 | 0.9996 | 1.0074 | 0.9913 | met |
| lock | lock time from EN (ns) | at most 500 | 207.0 | 184.5 | 151.9 | met |
| step | mean step, worse edge (ps) | 9.5 to 10.5 | 10.360 | 10.163 | 10.208 | met |
| supply | shift under the 50 mV square wave (ps) | at most 6 | 2.78 | 2.16 | 2.81 | met |
| dither | full-code peak to peak after lock (ps) | at most 2 | 0.47 | 0.62 | 0.83 | met |
| power | IP supply, locked (mW) | at most 3, typical only | 2.723 |  |  | met |
| stability | overshoot of the full-code delay (%) | at most 10 | 5.47 | 4.47 | 3.42 | met |
| startup | period ratio from an empty filter, EN high | 0.98 to 1.02 | 0.9993 | 1.0071 | 0.9846 | met |
| linearity | largest DNL, 8 fixed-seed samples (LSB) | at most 0.5 | 0.059 to 0.091, all monotonic |  |  | met |
| vernier_step | step of the extracted vernier at the locked stage delay (ps) | 9.5 to 10.5 | 9.795 | 9.641 | 9.710 | met |
| agreement | model against transistors (ps) | at most 1 | not built |  |  | open |
| logic rows | modulator bench, setup, hold, route |  | not built |  |  | open |

The lock bench runs at reltol 3e-4, and its edge-to-edge noise (0.10, 0.21 and 0.09 ps at the three corners) is
part of the dither figure. Step sigma over the 8 linearity samples reads 0.30 to 0.50 ps (worse edge), and the LSB
10.18 to 10.45 ps. The planted start-up fault is caught by the startup row, and the planted layout fault by LVS.
The power at slow_cold and fast_hot reads 1.84 and 4.20 mW, which the specification does not bound.

signoff/deskew.toml ends SIGNOFF OPEN, because the agreement and logic rows are not built and stand on the pending
list. signoff/vernier.toml ends SIGNOFF PASS with zero DRC errors in Magic's full rules and KLayout's deck, LVS
matched on 234 devices and 21 ports, 863 fF of extracted wiring and 7,084 um2. The row shares one load block
between the two stages of each pair, with the load units and dC of both stages on one centroid (datasheet section
6.4). Each stage node carries 12.9 fF of extracted wiring in the odd stages and 13.4 fF in the even ones. The
vernier_step bench searches VCTRL for the locked stage delay of the word (537.8 to 539.5 ps against 5 ns / 9.3125 =
536.9 ps), and the steps of the rising and falling data edges are 9.795 and 9.805 ps at typical, 9.699 and 9.641
ps at slow_cold, and 9.710 and 9.743 ps at fast_hot. The extracted step reads 5.5 % below the schematic lanes at
typical, because the schematic cells carry 2 fF of estimated wiring against the 13 fF drawn (signoff/pending).

`signoff run` runs only the benches that a row uses. The block benches (vcdl_block, pfd_block, cp_block,
cpbuf_stability, tapmux_block, dsm_cosim, thermo_block, lanebias_block) and code_change are therefore not run in CI.
They run with `signoff sim signoff/deskew.toml BENCH --corner C`, and at the crossed corners with `make crossed`
(doc/crossed_corners.rst). The project's own figures not met are in signoff/pending.

The clean-clone run took 35.9 minutes of wall time (2,152 s) and 160.2 CPU minutes of simulation, summed from the
20 run logs by `make cputime`. The vernier's DRC, LVS and extraction took about 10 s more. A 2-core machine needs
about 80 minutes for the simulations. An earlier clean-clone run of the commit before it ended SIGNOFF FAIL, with
the loop stuck at the rail at slow_cold on the lock bench (failure note "Start-up stuck with the line near half a
period"), and is not counted here.

The plots are doc/plots/lock_typical.png (the lock at typical from the clean-clone run) and doc/plots/vernier_layout.png
(the left end of the drawn vernier row up to the first stage pair, from the layout that the run judged).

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
