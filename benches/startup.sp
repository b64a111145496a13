* startup: DLL alone from an empty loop filter with EN high
* ============================================================================
* startup.sp: fundamental lock from the longest-delay state
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/dsm.spice
.include $ROOT/spice/dll.spice

* ---------------------------------------------------------------- supply, reference, enable
Vdd vdd 0 {vdd}
Vsrc srcs 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
Rsrc srcs ref 50
Ven ens 0 {vdd}
Ren ens en 50

* ---------------------------------------------------------------- modulator word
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

* ---------------------------------------------------------------- initial state
* The state that a loss of REF leaves: both filter nodes drained, EN high long
* since, so the synchroniser has released. Its two flops are set here, because
* an operating point would otherwise leave them in either state and a held
* preset would refill the filter before the loop starts.
.ic v(xdll.xcp.c1)=0 v(xdll.vctrl)=0
.ic v(xdll.xpfd.sync1)={vdd} v(xdll.xpfd.sync1_b)=0 v(xdll.xpfd.ens)={vdd} v(xdll.xpfd.ens_b)=0


.control
set num_threads=1
* The co-simulation forces trtol to 1, and xtrtol 7 restores the default. The
* row reads the period ratio to 2%, far above the edge noise that this adds.
save v(xdll.p9) v(xdll.p10) v(xdll.vctrl) v(vdd) v(xdll.preset)
set xtrtol=7
tran 50p 360n 0 50p
let tap9 = v(xdll.p9)
let tap10 = v(xdll.p10)
let vctrl = v(xdll.vctrl)
let vdd_ip = v(vdd)
set filetype=binary
write startup.raw tap9 tap10 vctrl vdd_ip
meas tran preset_max max v(xdll.preset) from=0 to=360n
meas tran vctrl_start find v(xdll.vctrl) at=1n
rusage all
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
