* lanebias_block: lane filter time constants under the lane
* ============================================================================
* lanebias_block.sp: bias steps through the lane filter, lane loaded
* ============================================================================

.include $ROOT/spice/lane.spice

* ---------------------------------------------------------------- supply
Vdd vdd 0 {vdd}

* ---------------------------------------------------------------- bias steps
* 50 mV steps from 50 ohm sources, so the figures are the filter's own time
* constants and not the bias generator's settling
Vbn vbn_src 0 pwl(0 0.75 20n 0.75 20.05n 0.80)
Rbn vbn_src vbn 50
Vbp vbp_src 0 pwl(0 {vdd-0.85} 20n {vdd-0.85} 20.05n {vdd-0.90})
Rbp vbp_src vbp 50

* ---------------------------------------------------------------- lane as the load
* Code 15, so every select driver and dC is in its working state.
Vdin din 0 0
Xlane din dout vdd vdd vdd vdd vbn vbp vdd 0 lane
Xff   dout dff 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdff  dff 0 0

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
save xlane.vbnf xlane.vbpf
tran 50p 160n

* Only the figures are printed, so intermediate measures go to /dev/null.

* step levels
meas tran vbnf_start find v(xlane.vbnf) at=19n  > /dev/null
meas tran vbnf_end   find v(xlane.vbnf) at=160n > /dev/null
meas tran vbpf_start find v(xlane.vbpf) at=19n  > /dev/null
meas tran vbpf_end   find v(xlane.vbpf) at=160n > /dev/null

* 63 percent points of the filtered rails
let level_nf = vbnf_start + 0.632*(vbnf_end - vbnf_start)
let level_pf = vbpf_start + 0.632*(vbpf_end - vbpf_start)
meas tran cross_nf when v(xlane.vbnf)=$&level_nf rise=1 from=20n > /dev/null
meas tran cross_pf when v(xlane.vbpf)=$&level_pf fall=1 from=20n > /dev/null

* filter time constants
let tau_n_ns = 1e9*(cross_nf - 20.025n)
let tau_p_ns = 1e9*(cross_pf - 20.025n)
let rail_match_pct = 100*(tau_p_ns - tau_n_ns)/tau_n_ns
print tau_n_ns
print tau_p_ns
print rail_match_pct
shell python3 $ROOT/deskew/cputime.py here
.endc

.end
