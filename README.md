# lirva-deskew

lirva-deskew is the receive-lane deskew delay of a four-lane optical link on SKY130 1.8 V devices. A data edge on
DIN leaves DOUT later by CODE times a 10 ps step, for a full scale of 150 ps over a 4-bit code. The step is held by
a delay-locked loop on the 200 MHz reference. A first-order delta-sigma modulator dithers the loop's phase selector
between taps 9 and 10, so the loop locks the stage delay of a current-starved line to a fractional tap count set by
an 8-bit word. The lane's vernier line is slaved to the same bias, so its step follows the locked stage delay at
every corner.

```
 REF --[buffer]--> VCDL: pre-stage, P1 .. P12, dummy --P9,P10--> TAPMUX --FB--> PFD --UP/DN--> CP --C1--R--C2
                     |            |P10 (buffer)          ^ SEL     ^ RREF         ^ start-up          | VCTRL
                     +--REFB------|----------------------+---------+              |                   v
                                  +--> DSM (WORD) -------+                        EN          bias generator
                                                                                                      | VBN, VBP
 CODE --> THERMO --T[15:1]--+        VBN,VBP --> LANEBIAS --VBNF,VBPF--+                        (to other lanes)
                            v                                          v
 DIN -----------------> VERNIER: 15 x (slow cell | fast cell -> 2:1 select) ------------> DOUT
```

The datasheet is doc/datasheet.rst, the review of the plan doc/design_review.rst, and the notes on each design
failure met while building are in doc/failures/.

## Results

All figures below come from ngspice on the schematic netlists (xschem leaves, hand-written levels, kit
standard cells, the modulator's RTL co-simulated in Icarus). No layout is drawn yet, and the real-number model is
not built yet. Each figure names its bench; a bench runs with `signoff sim signoff/deskew.toml BENCH --corner C`,
and the whole-circuit rows ran inside `signoff run signoff/deskew.toml` in CI.

The rows of the specification, from a clean-clone run of `.ci/run` on these circuits and benches with WORD = 192,
are listed below.

| Row | Figure | Limit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| function_typical | mean step at typical (ps) | 9.5 to 10.5, typical only | 9.904 |  |  | met |
| function_corners | period ratio from the tap spacing | 0.98 to 1.02 | 1.0013 | 1.0219 | 0.9938 | open |
| lock | lock time from EN (ns) | at most 500 | 378.9 | 462.2 | 255.7 | met |
| step | mean step, worse edge (ps) | 9.5 to 10.5 | 9.904 | 10.186 | 9.338 | open |
| supply | shift under the 50 mV square wave (ps) | at most 6 | 3.095 | 8.397 | 1.879 | open |
| dither | full-code peak to peak after lock (ps) | at most 2 | 0.360 | 2.215 | 0.225 | open |
| power | IP supply, locked (mW) | at most 3, typical only | 2.227 |  |  | met |
| stability | VCTRL overshoot on C2 (%) | at most 10 | 7.66 | 2.71 | 11.50 | open |
| startup | period ratio from an empty filter | 0.98 to 1.02 | 1.0008 | 1.0157 | 0.9931 | met |
| linearity | largest DNL, 8 fixed-seed samples (LSB) | at most 0.5 | 0.61 to 1.27 |  |  | open |
| agreement | model against transistors (ps) | at most 1 | not built |  |  | open |
| logic rows | modulator bench, setup, hold, route |  | not built |  |  | open |

Sample 3 of the linearity run is not monotonic. Rising and falling edges are measured apart and the worse is
reported, so at typical the step reads 9.94 ps on rising and 9.90 ps on falling edges.

The block benches, each run on its own at the three corners, gave the figures below.

| Bench | Figure | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| vcdl_block | t_D at VCTRL = VDD - 0.5 V (ps); at most 470 at slow_cold | 220.9 | 333.1 | 173.5 |
| vcdl_block | one stage at VCTRL = 0.5 V (ps); at least 600 at fast_hot | no edge in 190 ns | no edge in 190 ns | 43,881 |
| vernier_block | step, rising / falling edges (ps), at t_D near 550 ps | 9.85 / 9.76 | 9.87 / 9.71 | 9.34 / 9.46 |
| vernier_block | step over t_D, rising / falling (per mille) | 17.93 / 17.77 | 18.49 / 18.18 | 16.97 / 17.17 |
| vernier_block | lane energy per edge with crowbar (fJ); lane power at 200 MHz (mW) | 1147; 0.46 | 880; 0.35 | 1631; 0.65 |
| cp_block | pump UP / DN over the lock window (uA); worst mismatch (%) | 97.0 / 97.7; 0.95 | 70.4 / 71.3; 1.30 | 128.6 / 130.1; 2.15 |
| cp_block | preset of C1 and C2 from 0 V (ns) | 32.0 | 50.5 | 23.4 |
| pfd_block | reset pulse (ps); in-phase offset (ps) | 344; -1.5 | 542; -4.7 | 252; +6.3 |
| pfd_block | release after the RREF edge (ps); first pulse is DN | 278; yes | 399; yes | 219; yes |
| dsm_cosim | share of tap 10 at WORD 128; clock to SEL (ns), window at least 1.94 | 0.5; 1.19 | 0.5; 1.28 | 0.5; 1.16 |
| thermo_block | wrong outputs over all 16 codes | 0 | 0 | 0 |
| lanebias_block | lane filter time constant, VBN / VBP side (ns) | 20.1 / 20.1 | 24.5 / 24.4 | 16.0 / 16.2 |

The vernier_block figures come from a run made before C_X was cut from 37 to 35 units and before the VCDL got its
pre-stage, and the thermo_block and lanebias_block figures from their first runs; the other block figures are from
this commit's netlists.

The plots are doc/plots/lock_typical.png (`make lock`) and doc/plots/vcdl_td.png (the loaded VCDL's stage delay
against VCTRL at the three corners, from vcdl_block).

One whole-circuit lock run took 29 minutes at the default tolerance, alone on the machine, against a budget of 12
CPU minutes. With the reltol of 1e-4 that the dither figure needs, each corner took about one hour to 75 minutes
with eight runs sharing the 8-core machine (doc/failures/14-run-time.rst). The whole `.ci/run` took 76 minutes on this
8-core machine, of which the spec check took 4569 s; a 2-core machine would need about three times as long.

## Commands

Two commands need no other set-up on a machine with the tools below:

| What | Command |
|---|---|
| Main job: the whole-circuit lock bench at typical, with its plot in doc/plots/lock_typical.png | `make lock` |
| Tests of the measurement package | `make test` |

Other targets: `make all` builds the xschem netlists and the modulator's Icarus model, `make trim` searches the
modulator word at typical and rewrites benches/word.inc, and `make signoff` runs the sign-off. CI runs `.ci/run`,
which installs the pinned Python packages, builds, tests, and runs `signoff run` on each configuration in signoff/,
then prints signoff/pending.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), and ngspice 45 with
its XSPICE code models and Icarus support (d_cosim, ivlng), xschem, Icarus Verilog, Yosys and the sky130A kit under
`$PDK_ROOT`. Python 3.11 with the packages pinned in requirements.txt runs the measurements and tests.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands on the pending list, signoff/pending, which CI prints. That list holds each row not yet met,
with its best figure so far, and each row, cell and planted fault not built yet.
