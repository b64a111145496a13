* linearity: every code after lock, against a lane at code 0
* ============================================================================
* linearity.sp: relative delay of all 16 codes after lock
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/dsm.spice
.include $ROOT/spice/dll.spice
.include $ROOT/spice/lane.spice
.include $ROOT/spice/deskew.spice

* ---------------------------------------------------------------- supplies
Vip   vip   0 {vdd}
Vrest vrest 0 {vdd}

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

* ---------------------------------------------------------------- code sweep
* Code k is applied from 500 ns + k x 25 ns: 5 ns to settle, then 4 cycles held.
Vc3 c3s 0 pulse(0 {vdd} 700n 50p 50p 200n 400n)
Vc2 c2s 0 pulse(0 {vdd} 600n 50p 50p 100n 200n)
Vc1 c1s 0 pulse(0 {vdd} 550n 50p 50p 50n 100n)
Vc0 c0s 0 pulse(0 {vdd} 525n 50p 50p 25n 50n)
Rc3 c3s c3 50
Rc2 c2s c2 50
Rc1 c1s c1 50
Rc0 c0s c0 50

* ---------------------------------------------------------------- the IP on the sweep, second lane at code 0
Xdut vip 0 clkin en w7 w6 w5 w4 w3 w2 w1 w0 c3 c2 c1 c0 clkin dout_ip vbn vbp deskew
Xref clkin dout_ref 0 0 0 0 vbn vbp vrest 0 lane

* ---------------------------------------------------------------- receiver flip-flops
Xffip dout_ip clkin 0 0 vrest vrest qip sky130_fd_sc_hd__dfxtp_1
Xffref dout_ref clkin 0 0 vrest vrest qref sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(dout_ip) v(dout_ref) v(vip)
tran 20p 900n 0 20p
let dout_ip = v(dout_ip)
let dout_ref = v(dout_ref)
let vdd_ip = v(vip)
set filetype=binary
write linearity.raw dout_ip dout_ref vdd_ip
.endc
.end
