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

The rows of the specification below come from one clean-clone run of `.ci/run` on commit 1275a7e ("CI checks
for vvp, OpenROAD, Magic and Netgen and the stock flow's folder", WORD = 80), beside a copy of the shared folder,
with an empty HOME on the 8-core machine. The whole-circuit rows ran on the schematic netlists, with the lanes'
vernier from its schematic. The vernier_step row ran on the extracted layout of the vernier core, and the agreement
and inl rows on the real-number model against schematic transistors, in the same run. The datasheet,
doc/datasheet.rst, gives every figure of the run with its source.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| function_typical | mean step at typical (ps) | 9.5 to 10.5, typical only | 10.360 |  |  | met |
| function_corners | period ratio from the tap spacing | 0.98 to 1.02 | 0.9997 | 1.0075 | 0.9916 | met |
| lock | lock time from EN (ns) | at most 500 | 207.0 | 184.5 | 151.9 | met |
| step | mean step, worse edge (ps) | 9.5 to 10.5 | 10.360 | 10.166 | 10.211 | met |
| supply | shift under the 50 mV square wave (ps) | at most 6 | 2.56 | 2.06 | 3.21 | met |
| dither | full-code peak to peak after lock (ps) | at most 2 | 0.60 | 0.61 | 0.82 | met |
| power | IP supply, locked (mW) | at most 3, typical only | 2.724 |  |  | met |
| stability | overshoot of the full-code delay (%) | at most 10 | 5.45 | 4.46 | 3.34 | met |
| startup | period ratio from an empty filter, EN high | 0.98 to 1.02 | 0.9943 | 1.0013 | 0.9868 | met |
| linearity | largest DNL, 8 fixed-seed samples (LSB) | at most 0.5 | 0.057 to 0.089, all monotonic |  |  | met |
| agreement | model against transistors, locked step (ps) | at most 1 | 0.141 | 0.032 | 0.096 | met |
| logic_bench | modulator testbench and reset test, failures | 0 | 0 |  |  | met |
| logic_setup | worst setup slack, slow and fast Liberty (ns) | at least 0 | 0.067 |  |  | met |
| logic_hold | worst hold slack, slow and fast Liberty (ns) | at least 0 | 0.058 |  |  | met |
| logic_route | routing violations | 0 | 0 |  |  | met |
| inl (stretch) | INL over all codes, model with mismatch (LSB) | 0.5 | 0.332 |  |  | met |
| jitter (stretch) | line jitter at code 15, estimate from .noise (fs) | none | 1727 | 1602 | 1749 | printed |
| vernier_step | step of the extracted vernier at the locked stage delay (ps) | 9.5 to 10.5 | 9.794 | 9.641 | 9.708 | met |

Both configurations end SIGNOFF PASS: signoff/deskew.toml with every row met and its three planted faults caught,
and signoff/vernier.toml with zero DRC errors in Magic's full rules and KLayout's deck, LVS matched on 234 devices
and 21 ports, 863 fF of extracted wiring and 7,084 um2, and its layout fault caught by LVS. The pump's DN source
drawn at half its units is caught by the startup row and moves the model's step from 10.2 to 8.6 ps at typical; the
pump's start switch wired to VCTRL is caught by the startup row; the one-stage reset synchroniser in the modulator
by its testbench. The extracted vernier step reads about 5.5 % below the schematic lanes, because the VCDL's
schematic cells carry 2 fF of estimated wiring against the 13 fF drawn, which stands on the pending list with the
project's other own figures not met.

The model bench runs six block benches at the corner, locks the model from EN in Icarus, and runs the whole circuit
for 150 ns from the VCTRL that the VCDL curve gives, reading the transistors' step from 120 to 150 ns at the loose
tolerance. `signoff run` runs only the benches that a row uses, so the block benches run in CI inside the model
bench, and code_change, cpbuf_stability, dsm_cosim, pfd_start and thermo_block run only by hand
(`signoff sim signoff/deskew.toml BENCH --corner C`) and at the crossed corners with `make crossed`
(doc/crossed_corners.rst).

The clean-clone run took 28.7 minutes of wall time (1,723 s) and 150.0 CPU minutes, summed from the 33 run and
command logs by `make cputime`: lock 51.1, linearity 36.5, model 24.3, startup 8.5, startup faults 14.2,
vernier_step 10.2, inl 3.1, dsm_flow 1.0, jitter 1.1 and dsm_bench under 0.1. The vernier's DRC, LVS and
extraction took about 10 s more. A 2-core machine needs about 75 minutes for the simulations. A second clean-clone
run, on commit 1488902 after the measurement and bench code was refactored with its figures unchanged, also exited 0
with both configurations SIGNOFF PASS and the same agreement and INL figures, in 29.6 minutes of wall time (1,776 s)
and 157.0 CPU minutes over 33 logs.

The plots are doc/plots/lock_typical.png (the lock at typical) and doc/plots/linearity_typical.png (step and DNL of
every code in the 8 samples), both from the run above, and doc/plots/vernier_layout.png (the left end of the drawn
vernier row up to the first stage pair).

## Commands

Two commands need no other set-up on a machine with the tools below:

| What | Command |
|---|---|
| Main job: the whole-circuit lock bench at typical, with its plot in doc/plots/lock_typical.png | `make lock` |
| Tests of the measurement package | `make test` |

Other targets: `make all` builds the xschem netlists, the modulator's Icarus model and the layout; `make signoff`
runs the sign-off of the whole circuit; `make model` runs the model bench at typical; `make plots` redraws the step
and DNL plot from the last sign-off run; `make cputime` sums the CPU minutes of the last sign-off runs; `make trim`
searches the modulator word at typical and rewrites benches/word.inc; `make crossed` runs the block benches at the
crossed corners. CI runs `.ci/run`, which installs what it needs, builds, tests, runs `signoff run` on each
configuration in signoff/, sums the CPU minutes and prints signoff/pending.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), and ngspice 45 with
its XSPICE code models and Icarus support (d_cosim, ivlng), xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`. The real-number model
is in model/ (its README gives its equations), the modulator's testbench in tb/ and its flow script in flow/. Python 3.11 with the packages pinned in requirements.txt runs the measurements and
tests.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the pending list, signoff/pending, which CI prints. That list holds each row not yet met,
with its best figure so far, and each row, cell and planted fault not built yet.
