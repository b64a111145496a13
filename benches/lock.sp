* lock: whole deskew delay locking and stepping, code 15 against code 0
* ============================================================================
* lock.sp: whole-circuit lock, step, dither, supply and power
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/dsm.spice
.include $ROOT/spice/dll.spice
.include $ROOT/spice/lane.spice
.include $ROOT/spice/deskew.spice

* ---------------------------------------------------------------- supplies
* Both sources carry the same 50 mV, 50 MHz square wave (200 ps edges) from 700 ns.
Vip    vip   sqip  {vdd}
Vsq1ip sqip  sqip2 pulse(0 0.025 700n 200p 200p 9.8n 20n)
Vsq2ip sqip2 0     pulse(0 -0.025 710n 200p 200p 9.8n 20n)
Vrest  vrest sqr   {vdd}
Vsq1r  sqr   sqr2  pulse(0 0.025 700n 200p 200p 9.8n 20n)
Vsq2r  sqr2  0     pulse(0 -0.025 710n 200p 200p 9.8n 20n)

* ---------------------------------------------------------------- clock and data
* One 50 ohm source feeds REF and both lanes' DIN, so the clock passes through the line.
Vsrc srcs 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
Rsrc srcs clkin 50
Ven  ens 0 pwl(0 0 100n 0 100.05n {vdd})
Ren  ens en 50

* ---------------------------------------------------------------- modulator word and codes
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
Xref clkin dout_ref 0 0 0 0 vbn vbp vrest 0 lane

* ---------------------------------------------------------------- receiver flip-flops
Xffip dout_ip clkin 0 0 vrest vrest qip sky130_fd_sc_hd__dfxtp_1
Xffref dout_ref clkin 0 0 vrest vrest qref sky130_fd_sc_hd__dfxtp_1

* The default reltol leaves about 1.5 ps of step-to-step noise on the slow
* starved ramps wherever a co-simulation event cuts the timestep, which would
* read as dither. 1e-4 brings it under 0.3 ps.
.option reltol=1e-4

.control
set num_threads=1
save v(dout_ip) v(dout_ref) v(xdut.xdll.p9) v(xdut.xdll.p10) v(xdut.xdll.vctrl) v(vip) i(vip)
tran 20p 740n 0 20p
let dout_ip = v(dout_ip)
let dout_ref = v(dout_ref)
let tap9 = v(xdut.xdll.p9)
let tap10 = v(xdut.xdll.p10)
let vctrl = v(xdut.xdll.vctrl)
let vdd_ip = v(vip)
let i_ip = -i(vip)
set filetype=binary
write lock.raw dout_ip dout_ref tap9 tap10 vctrl vdd_ip i_ip
.endc
.end
