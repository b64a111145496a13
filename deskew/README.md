# Measurement Package

## 1 Design

The deskew package reads the ngspice raw files written by the whole-circuit benches and prints their figures. A bench deck makes each vector with `let` and saves it with `write`, in binary or ascii. The reader accepts one real transient plot and refuses a missing, truncated or garbled file, a complex or non-transient plot and an absent vector with a RawError that names the file and the fault. Nothing is padded or guessed.

Edges are the crossings of half the nominal supply, linearly interpolated between samples. The nominal supply is the first sample of vdd_ip unless `--vnom` is given. Rising and falling edges are measured apart in every figure, because an average of the two can hide errors of opposite sign. Each figure is printed for both directions with the suffixes `_rise` and `_fall`, and the worse of the two is printed under the plain name.

Each IP lane edge is paired with the one reference lane edge of the same direction that lies within a quarter of the data period, which is the reference period (1.25 ns at 5 ns) unless the bench names a data clock of its own. A relative delay of either sign is therefore accepted up to half the 2.5 ns spacing of the data edges. A window of edges is measured only when every edge in it, and within that reach before it, has exactly one partner and the IP edges stay one period apart within a quarter period. A lost, extra or ambiguous edge therefore removes the figures that use its window and leaves the others.

The linearity measurement also accepts a reference several nanoseconds ahead of the lane, such as the lane's own input. Its reference edges are first moved by the lane's typical latency, the mean phase of the IP edges after the reference edges taken on a circle so that a latency near a whole period does not split, and then paired as above. The latency's whole periods are unknown and drop out of every step.

## 2 Vectors

The benches write the vectors listed below. ngspice may store a voltage or current vector as v(name) or i(name), and the reader finds it under the plain name.

| Vector | Signal |
|---|---|
| dout_ip | IP lane output |
| dout_ref | second lane output, at code 0 |
| tap9, tap10 | VCDL taps P9 and P10 |
| vctrl | loop-filter voltage on C2 |
| vdd_ip | IP supply voltage |
| i_ip | current drawn from the IP supply, positive when drawn |
| din, dout | lane input and output of the code change bench |

The linearity bench writes its reference line at code 0 as dout_ref.

## 3 Commands

Each command is run from the project root as `python3 -m deskew.NAME RAW [options]`. The benches and their options are listed below, with the defaults in parentheses. `--word-file` reads the word from a bench include's `.param word = N` line (benches/word.inc), so a bench and its measurement share one value.

| Command | Options | Vectors read |
|---|---|---|
| deskew.lock | `--word` or `--word-file` (one required), `--code` (15), `--en-ns` (20), `--locked-ns` (360 440), `--psr-ns` (440 520), `--period-ns` (5), `--data-mhz` (DIN is the reference), `--target-step-ps` (10) | all |
| deskew.held | `--data-period-ns`, `--flat-ns`, `--ripple-ns` (all required), `--code` (15), `--target-step-ps` (10) | dout_ip, dout_ref, vdd_ip |
| deskew.startup | `--word` or `--word-file` (one required), `--locked-ns` (600 700), `--period-ns` (5) | tap9, tap10, vdd_ip |
| deskew.plot | `--word` or `--word-file`, `-o PNG` (required), `--locked-ns` (360 440), `--period-ns` (5) | dout_ip, dout_ref, vctrl, vdd_ip |
| deskew.linearity | `--start-ns`, `--hold-ns`, `--settle-ns` (all required), `--codes` (16), `--period-ns` (5) | dout_ip, dout_ref, vdd_ip |
| deskew.code_change | `--quiet-ns` (10) | din, dout, vdd_ip |
| deskew.model | `--word` or `--word-file` (one required), `--locked-ns` (120 150), `--period-ns` (5) | dout_ip, dout_ref, tap9, tap10, vdd_ip |
| deskew.plot_linearity | the linearity raw files, `-o PNG` (required), `--start-ns` (30), `--hold-ns` (12), `--settle-ns` (6), `--run` | dout_ip, dout_ref, vdd_ip |
| deskew.cputime | `here`, or `sum FOLDER...` with `--limit MINUTES` | run.log and command.log files |
| deskew.netlist | SOURCE TARGET | an extracted SPICE netlist |

deskew.model reads the short whole-circuit run of the model bench and prints the step of each data-edge direction, its drift over the window and the period ratio. The model bench (benches/model.py) and the INL bench (benches/inl.py) use deskew.bench to write their decks with the sign-off header and netlist, deskew.model for the model's edge file, and deskew.inl for the stage steps of the mismatched lanes and the INL of the model's samples.

deskew.held reads the vernier_step bench, two drawn lanes on the bias of the locked stage delay with data unrelated to the reference: step_ps over the flat window and supply_ps, the largest deviation of any edge in the ripple window from its direction's flat-window mean. deskew.netlist merges the parallel devices of the vernier's extraction, the netlist that the drawn benches simulate: devices on the same four nets with one model, W and L become one device with m copies and the mean junction areas, and devices with all four terminals on one net are left out.

The lock bench's defaults follow its timeline: EN at 20 ns, the locked window from 360 to 440 ns and the square wave on both supplies from 440 to 520 ns.

## 4 Figures

The figures are defined below. The relative delay is the IP edge time less the paired reference edge time, and the locked value of a direction is its mean over the locked window.

| Figure | Definition | Worse direction |
|---|---|---|
| step_ps | locked relative delay over the code | farther from the target step, the larger on a tie |
| dither_ps | peak-to-peak relative delay over the locked window | larger |
| psr_ps | largest deviation from the locked value over the supply window | larger |
| edge_noise_ps | RMS second difference of the relative delay over the locked window, divided by sqrt(6): the standard deviation of a white noise on each edge, blind to a steady drift | larger |
| lock_ns | time from enable to the first edge after which every edge stays within 2% of the locked value, up to the end of the locked window | later |
| overshoot_pct | largest excursion of the relative delay beyond its locked value, in the direction of travel from the first edge at or after enable, up to the locked window, as a percentage of the travel | larger |
| period_ratio | (9 + word/256) times the mean tap 9 to tap 10 rising-edge spacing over the locked window, divided by the period | rising edges only |
| harmonic_max | the largest single value of the same ratio from enable to the end of the locked window | rising edges only |
| vctrl_p2_mv | amplitude of a period-2 mode of vctrl over the locked window (see below) | none |
| power_mw | time-weighted mean of vdd_ip times i_ip over the locked window | none |
| dnl_lsb | largest absolute DNL over the 15 code steps | larger |
| monotonic | 1 when every code step is positive, else 0 | smaller |
| step_sigma_ps | standard deviation of the 15 code steps (n - 1 in the denominator) | larger |
| lsb_ps_rise, lsb_ps_fall | (D_15 - D_0)/15, where D_k is the mean relative delay at code k | reported apart |
| din_edges, dout_edges | crossings of either direction on the lane's input and output over the whole run | none |
| extra_edges | dout_edges less din_edges, negative for lost edges | none |
| min_pulse_ps | shortest time between two successive DOUT crossings | none |
| cpu_minutes | CPU time of the ngspice process that runs the deck, from /proc | none |

The period ratio is read on rising edges only, because the phase detector compares rising edges. A harmonic lock also aligns the feedback edge with the reference, and it reads about 2 here. The overshoot stops at the locked window, so that the window's dither is not read as overshoot.

VCTRL is sampled once a period, at the rising edges of tap 10 in the locked window. Each period-2 term is (v_k - 2 v_k+1 + v_k+2)/4 with alternating sign, so an alternation of +-A reads A while a ramp or a smooth settling reads nothing, and vctrl_p2_mv is the magnitude of their mean. The modulator's own pattern also has a period-2 part at most words, so this figure is compared between runs of one word rather than held to zero. The linearity sweep applies code k from the start time plus k hold times, and D_k is taken from the IP edges that fall after the settling time and before the next code. The DNL of step k is (D_k - D_k-1)/LSB - 1.

## 5 Missing Figures and Errors

A figure that cannot be measured is not printed. A line `# name: reason` takes its place, and the command still exits with status 0, so the missing figure fails its row. The lock time is missing when the delay is still outside the 2% band at the end of the locked window, and the overshoot is missing when the relative delay travels less than 1 ps. The code change figures are missing when the run ends less than `--quiet-ns` after the last DIN edge, because an edge could still be in the lane. A raw file that cannot be read stops the command with exit status 2 and a message on standard error.

`deskew.cputime here` is called by the whole-circuit decks through ngspice's shell command. ngspice's own rusage reports elapsed time in this OpenMP build, so the CPU time (user plus system) of the nearest ngspice process above is read from /proc and printed as cpu_minutes. `deskew.cputime sum` adds the minutes over every run.log and every command bench's command.log under the given folders; a command.log must carry its own cpu_minutes line, which the command benches take from their child processes. A log with no such line counts the time from its run.sp to its last change, which bounds one thread's CPU time from above, and the sum says how many runs were counted that way. A folder with no run.log, or a log with two lines or a negative one, fails with exit status 2, and a sum over `--limit` exits with status 1.

## 6 Tests

The tests run with `python3 -m pytest -q tests` in about four seconds. Their inputs are generated at test time into a temporary folder by tests/cases/waveforms.py and by an ngspice run of tests/cases/two_pulses.sp, and no raw file is committed. Each figure is checked against a signal of known answer, with rise and fall values tried in both orders and with the lanes swapped, and every broken-file case must fail. The trim's word search is tested on a model of the lock bench in which the step follows 5 ns / N_eff.
