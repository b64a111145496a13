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
 CODE --> THERMO --T[15:1]--+        VBN,VBP --> LANEBIAS --VBNF,VBPF--+                                    (locked bias)
                            v                                          v
 DIN -----------------> VERNIER: 15 x (starved cell, dC switched by T[k]) --------------------------------------> DOUT
```

The datasheet is doc/datasheet.rst, the design review doc/design_review.rst, the crossed-corner runs
doc/crossed_corners.rst, the runs of the drawn lanes outside CI doc/drawn_corners.rst, and the notes on each design
failure met while building are in doc/failures/.

## Results

The rows of the specification below come from one clean-clone run of `.ci/run` on commit db5d033 ("Drawn-lane
figures from make drawn, pending rows and review rows", WORD = 128), beside a copy of the shared folder, with an
empty HOME on the 8-core machine. Later commits change documents, plots, the model's parameter files copied from the
run, the heap setting and the number of simulations at once of the sign-off runs and of the model bench (below),
and the supply row of the drawn lanes outside CI. The whole-circuit rows ran on the schematic netlists, the
lanes' vernier included, with DIN driven by the reference clock. The vernier_step row ran on the extracted layout of the vernier core, with 185 MHz data unrelated to the
reference, and the agreement and inl rows on the real-number model against schematic transistors, in the same run.
The datasheet, doc/datasheet.rst, gives every figure of the run with its source.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| function_typical | mean step at typical (ps) | 9.5 to 10.5, typical only | 10.128 |  |  | met |
| function_corners | period ratio from the tap spacing | 0.98 to 1.02 | 1.0007 | 1.0083 | 0.9918 | met |
| lock | lock time from EN (ns) | at most 500 | 209.4 | 239.5 | 164.4 | met |
| step | mean step, worse edge (ps) | 9.5 to 10.5 | 10.128 | 9.742 | 10.019 | met |
| supply | shift under the 50 mV square wave (ps) | at most 6 | 2.89 | 1.86 | 3.18 | met on schematic lanes with DIN from the reference; missed on the drawn lanes (below) |
| dither | full-code peak to peak after lock (ps) | at most 2 | 0.48 | 0.71 | 0.13 | met |
| power | IP supply, locked (mW) | at most 3, typical only | 2.765 |  |  | met on schematic lanes; the modulator's logic is not included; not shown on the drawn lanes (below) |
| stability | overshoot of the full-code delay (%) | at most 10 | 6.21 | 5.19 | 3.65 | met |
| startup | period ratio from an empty filter, EN high | 0.98 to 1.02 | 1.0094 | 1.0044 | 0.9865 | met |
| linearity | largest DNL, 8 fixed-seed samples (LSB) | at most 0.5 | 0.106 to 0.183, all monotonic |  |  | met |
| agreement | model against transistors, locked step (ps) | at most 1 | 0.143 | 0.170 | 0.259 | met |
| logic_bench | modulator testbench and reset test, failures | 0 | 0 |  |  | met |
| logic_setup | worst setup slack, slow and fast Liberty (ns) | at least 0 | 0.067 |  |  | met |
| logic_hold | worst hold slack, slow and fast Liberty (ns) | at least 0 | 0.058 |  |  | met |
| logic_route | routing violations | 0 | 0 |  |  | met |
| inl (stretch) | INL over all codes, model with mismatch (LSB) | 0.5 | 0.467 |  |  | met |
| jitter (stretch) | line jitter at code 15, estimate from .noise (fs) | none | 1674 | 1545 | 1703 | printed |
| vernier_step | step of the extracted vernier at the locked stage delay (ps) | 9.5 to 10.5 | 10.217 | 9.587 | 10.065 | met |

The drawn lanes run outside CI with `make drawn` (doc/drawn_corners.rst, run of commit 30cb40d, word 128, extracted
vernier, data from a kit buffer unrelated to the reference). There the step holds at the three corners and at three
crossings of the supply and temperature ranges that bound it, 9.585 to 10.495 ps on a held bias and 9.603 to 10.421
ps in closed loop; at the low corners it reads 9.675 to 9.928 ps in closed loop with 62.5 MHz data and with 200 MHz
data at a fixed phase to the reference (runs of commit 65700e1). The supply row is missed: with the ripple started
at four phases 135 ps apart (runs of commit f4f6a8f), the largest shift is 7.99, 10.61 and 6.13 ps at typical,
slow_cold and fast_hot against 6 ps, after three recorded attempts (failure note "Supply edge at the lane's exit");
word 80 reads 8.33, 11.00 and 6.33 ps with the same four starts, so word 128 holds the step at the cold, high-supply
corners without raising the supply shift (failure note "Word 128 and the drawn lanes' supply shift"). The power in
closed loop at typical is 2.887 mW without the modulator's logic, whose RTL draws no current in co-simulation, so
the power row is not shown to hold on the drawn macro. Both stand on signoff/pending.

Both configurations end SIGNOFF PASS: signoff/deskew.toml with every row met and its three planted faults caught,
and signoff/vernier.toml with zero DRC errors in Magic's full rules and KLayout's deck, LVS matched on 236 devices
and 21 ports, 968.3 fF of extracted wiring and 7,565.3 um2, and its layout fault caught by LVS. The pump's DN
source drawn at half its units is caught by the startup row; the pump's start switch wired to VCTRL is caught by
the startup row; the one-stage reset synchroniser in the modulator by its testbench.

The model bench runs six block benches at the corner, locks the model from EN in Icarus, and runs the whole circuit
for 150 ns from the VCTRL that the VCDL curve gives, reading the transistors' step from 120 to 150 ns at the loose
tolerance. `signoff run` runs only the benches that a row uses, so the block benches run in CI inside the model
bench, and code_change, cpbuf_stability, dsm_cosim, pfd_start and thermo_block run only by hand
(`signoff sim signoff/deskew.toml BENCH --corner C`) and at the crossed corners with `make crossed`
(doc/crossed_corners.rst).

A clean-clone run of `.ci/run` on commit 939b23d ("README, datasheet and pending: the clean-clone run of 2b85b5e
passes the CPU gate"), which changes no circuit, on the 8-core machine with an empty HOME, gave every figure of the
table again to the printed digit, with 250 tests passed, both configurations SIGNOFF PASS and exit 0. It summed
135.7 CPU minutes from the 33 run and command logs (`make cputime`) against the 180 that .ci/run allows, in 2,363 s
(39.4 minutes) of wall time for the whole of .ci/run: lock 55.3, linearity 32.0, model 20.9, startup faults 10.3,
startup 6.6, vernier_step 6.3, inl 2.2, jitter 1.1, dsm_flow 1.1 and dsm_bench under 0.1. The run of commit 2b85b5e
before it, whose model bench still ran three block benches at once, summed 136.6 in 2,317 s (model 28.4), while a
CPU-bound Python loop of a fixed count read 8.21 s against 7.45 s on the same machine before the day's runs.
.ci/run passes `-j` with the core count, at most four: commit 42d6e6c, the tree of 2b85b5e but for this setting, run
side by side on the same machine the same day, summed 95.3 CPU minutes in 1,633 s of sign-off with four simulations
at once and 131.6 in 1,565 s with eight, the default, under which earlier runs read 222.8 to 367 on slower days
(failure note "CPU sum over its limit on a loaded machine").

The plots are doc/plots/lock_typical.png (the lock at typical) and doc/plots/linearity_typical.png (step and DNL of
every code in the 8 samples), both from the run above, and doc/plots/vernier_layout.png (the left end of the drawn
vernier row up to the first stage pair).

## Commands

Two commands need no other set-up on a machine with the tools below:

| What | Command |
|---|---|
| Main job: the whole-circuit lock bench at typical, with its plot in doc/plots/lock_typical.png | `make lock` |
| Tests of the measurement package | `make test` |

Other targets: `make all` builds the xschem netlists, the modulator's Icarus model, the layout and the vernier's
extraction with its parallel devices merged (`make pex`); `make drawn` runs the drawn lanes outside CI
(benches/drawn.toml, doc/drawn_corners.rst); `make signoff`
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
