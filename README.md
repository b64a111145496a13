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
 REF --[buffer]--+--> VCDL: pre-stage, 12 stages of 2 cells, dummy --P9,P10--> TAPMUX --FB--> PFD --UP/DN--> CP --C1--R--C2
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

No clean-clone CI run of this revision is recorded yet. signoff/pending holds each row not met with its best
figure so far, and names the bench and netlist behind it.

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
