* lanebias block bench: filter time constants under gate load
* ============================================================================
* lanebias_block.sp: 100 mV bias steps through the lane filter
* ============================================================================

* ---------------------------------------------------------------- supply
vsupply vdd 0 {vdd}

* ---------------------------------------------------------------- bias steps
vbn_src vbn_in 0 pwl(0 0.7 20n 0.7 20.05n 0.8)
rbn_src vbn_in vbn 50
vbp_src vbp_in 0 pwl(0 {vdd-0.7} 20n {vdd-0.7} 20.05n {vdd-0.8})
rbp_src vbp_in vbp 50

* ---------------------------------------------------------------- filter
xfilter vbn vbp vbnf vbpf vdd 0 lanebias

* ---------------------------------------------------------------- starving gate load
* Each device is about 100 fF at its starting bias. The PMOS is larger because
* it sits near depletion at 0.7 V source-gate.
xload_n 0   vbnf 0   0   sky130_fd_pr__nfet_01v8 w=7  l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
xload_p vdd vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
save vbnf vbpf
tran 20p 400n

* Only the figures are printed, so intermediate measures go to /dev/null.

* step levels
meas tran vbnf_start find v(vbnf) at=19n  > /dev/null
meas tran vbnf_end   find v(vbnf) at=400n > /dev/null
meas tran vbpf_start find v(vbpf) at=19n  > /dev/null
meas tran vbpf_end   find v(vbpf) at=400n > /dev/null

* time to 63 percent
let target_n = vbnf_start + 0.632*(vbnf_end - vbnf_start)
let target_p = vbpf_start + 0.632*(vbpf_end - vbpf_start)
meas tran cross_n when v(vbnf)=$&target_n rise=1 from=20n > /dev/null
meas tran cross_p when v(vbpf)=$&target_p fall=1 from=20n > /dev/null
let tau_n_ns = 1e9*(cross_n - 20.025n)
let tau_p_ns = 1e9*(cross_p - 20.025n)
print tau_n_ns
print tau_p_ns
.endc

.end
