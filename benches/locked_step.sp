* locked_step: whole deskew delay near lock, code 15 against code 0
* ============================================================================
* locked_step.sp: short whole-circuit run for the locked step
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/dsm.spice
.include $ROOT/spice/dll.spice
.include $ROOT/spice/lane.spice
.include $ROOT/spice/deskew.spice

* ---------------------------------------------------------------- start
* The filter starts at v_start, which the caller takes from the VCDL curve at
* t_D = 5 ns / N_eff, so the loop only has its static offset left to remove.
.param v_start = 0.8

* ---------------------------------------------------------------- supplies
Vip   vip   0 {vdd}
Vrest vrest 0 {vdd}

* ---------------------------------------------------------------- clock and data
* RREF is inverted from REF and acts on its rising edge. A short first REF
* pulse (0 to 1 ns) makes the first RREF rise come 1.4 ns into the run, one
* period before the falling edge of the regular clock. A pulse of 0.5 ns did
* not pass the line.
Vsrc  srcs  first pulse(0 {vdd} 3.5n 50p 50p 2.45n 5n)
Vfirst first 0    pwl(0 0 50p {vdd} 1n {vdd} 1.05n 0)
Rsrc srcs clkin 50
Ven  ens 0 {vdd}
Ren  ens en 50

* ---------------------------------------------------------------- modulator word
Vw7 w7 0 {vdd*word7}
Vw6 w6 0 {vdd*word6}
Vw5 w5 0 {vdd*word5}
Vw4 w4 0 {vdd*word4}
Vw3 w3 0 {vdd*word3}
Vw2 w2 0 {vdd*word2}
Vw1 w1 0 {vdd*word1}
Vw0 w0 0 {vdd*word0}

* ---------------------------------------------------------------- the IP at code 15, second lane at code 0
Xdut vip 0 clkin en w7 w6 w5 w4 w3 w2 w1 w0 vip vip vip vip clkin dout_ip vbn vbp deskew
Xrbias vbn vbp rvbnf rvbpf vrest 0 lanebias
Xrline clkin dout_ref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rvbnf rvbpf vrest 0 vernier
Cw_rvbnf rvbnf 0 28f
Cw_rvbpf rvbpf 0 28f
Cw_rdin  clkin 0 10f
Cw_rdout dout_ref 0 10f

* ---------------------------------------------------------------- receiver flip-flops
Xffip  dout_ip  clkin 0 0 vrest vrest qip  sky130_fd_sc_hd__dfxtp_1
Xffref dout_ref clkin 0 0 vrest vrest qref sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- initial state
* EN high long since, so the synchroniser has released and the preset is off.
* The DN flop starts set, as if the feedback edge of an earlier launch had
* arrived, so the first RREF edge closes a pulse pair instead of opening a
* 5 ns UP pulse. The skip and harmonic flops start clear.
.ic v(xdut.xdll.xcp.c1)={v_start} v(xdut.xdll.vctrl)={v_start}
.ic v(xdut.xdll.xpfd.sync1)={vdd} v(xdut.xdll.xpfd.sync1_b)=0 v(xdut.xdll.xpfd.ens)={vdd} v(xdut.xdll.xpfd.ens_b)=0
.ic v(xdut.xdll.xpfd.q_dn)={vdd} v(xdut.xdll.xpfd.qb_dn)=0
.ic v(xdut.xdll.xpfd.short1)=0 v(xdut.xdll.xpfd.short2)=0 v(xdut.xdll.xpfd.many_q)=0

* ---------------------------------------------------------------- tolerance
* The loose tolerance for the whole run (default reltol, xtrtol 7): its edge
* noise averages out of the mean step, which is the only figure read here.

.control
set num_threads=1
save v(dout_ip) v(dout_ref) v(xdut.xdll.p9) v(xdut.xdll.p10) v(xdut.xdll.vctrl) v(vip)
set xtrtol=7
tran 20p 150n 0 50p
let dout_ip = v(dout_ip)
let dout_ref = v(dout_ref)
let tap9 = v(xdut.xdll.p9)
let tap10 = v(xdut.xdll.p10)
let vctrl = v(xdut.xdll.vctrl)
let vdd_ip = v(vip)
set filetype=binary
write locked_step.raw dout_ip dout_ref tap9 tap10 vctrl vdd_ip
.endc
.end
