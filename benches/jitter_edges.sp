* jitter_edges: full-code line delay on stepped rails, and one stage's edges
* ============================================================================
* jitter_edges.sp: line delay against each bias rail, stage edge shape
* ============================================================================

* benches/jitter.py places the models, the cells and .param vbn, vbp and step
* after the title. Three lines at full code run from one data pulse, one on
* the locked rails and one with each rail raised by step.

* A 1e12 ohm shunt on every node lets the operating point converge.
.option rshunt=1e12

* ---------------------------------------------------------------- supply and rails
Vdd  vdd 0 {vdd}
Vbn  bn  0 {vbn}
Vbp  bp  0 {vbp}
Vbns bns 0 {vbn + step}
Vbps bps 0 {vbp + step}

* ---------------------------------------------------------------- data
* One 1.5 ns pulse through 50 ohm with 50 ps edges. The falling edge enters
* while the rising one is still in the line, which the line allows.
Vdin dins 0 pulse(0 {vdd} 200p 50p 50p 1.5n 20n)
Rdin dins din 50
Cw_din din 0 10f

* ---------------------------------------------------------------- lines at code 15
Xline  din out  vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bn  bp  vdd 0 vernier
Xlinen din outn vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bns bp  vdd 0 vernier
Xlinep din outp vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd bn  bps vdd 0 vernier

* ---------------------------------------------------------------- receivers
Cw_out  out  0 10f
Cw_outn outn 0 10f
Cw_outp outp 0 10f
Xff  out  0 0 0 vdd vdd q  sky130_fd_sc_hd__dfxtp_1
Xffn outn 0 0 0 vdd vdd qn sky130_fd_sc_hd__dfxtp_1
Xffp outp 0 0 0 vdd vdd qp sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- threshold of the next gate
* A cell with dC on and its output tied to its input settles at its own
* switching threshold.
Xtrip trip trip tripb vdd 0 bn bp vdd 0 dcell
Cw_tripb tripb 0 1f

.control
save v(din) v(out) v(outn) v(outp) v(xline.n[7]) v(xline.n[8]) v(trip)
op
print v(trip)
tran 20p 8n
let stage_in = v("xline.n[7]")
let stage_out = v("xline.n[8]")
write edges.raw v(din) v(out) v(outn) v(outp) stage_in stage_out
.endc
.end
