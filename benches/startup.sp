* startup: DLL alone from an empty loop filter
* ============================================================================
* startup.sp: fundamental lock from the longest-delay state
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/dsm.spice
.include $ROOT/spice/dll.spice

Vdd vdd 0 {vdd}

* reference, 50 ohm source with 50 ps edges
Vsrc srcs 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
Rsrc srcs ref 50

* enable released at the datasheet's minimum of 100 ns
Ven ens 0 pwl(0 0 100n 0 100.05n {vdd})
Ren ens en 50

Vw7 w7 0 {vdd*word7}
Vw6 w6 0 {vdd*word6}
Vw5 w5 0 {vdd*word5}
Vw4 w4 0 {vdd*word4}
Vw3 w3 0 {vdd*word3}
Vw2 w2 0 {vdd*word2}
Vw1 w1 0 {vdd*word1}
Vw0 w0 0 {vdd*word0}

Xdll ref en w7 w6 w5 w4 w3 w2 w1 w0 vbn vbp vdd 0 dll

* the exported bias carries its wire and one lane filter
Cw_vbn vbn 0 40f
Cw_vbp vbp 0 40f

* Both filter nodes start empty, the state after a loss of REF.
.ic v(xdll.xcp.c1)=0 v(xdll.vctrl)=0

.control
set num_threads=1
save v(xdll.p9) v(xdll.p10) v(xdll.vctrl) v(vdd)
tran 20p 700n 0 20p
let tap9 = v(xdll.p9)
let tap10 = v(xdll.p10)
let vctrl = v(xdll.vctrl)
let vdd_ip = v(vdd)
set filetype=binary
write startup.raw tap9 tap10 vctrl vdd_ip
.endc
.end
