* lock: whole deskew delay locking and stepping, code 15 against code 0
* ============================================================================
* lock.sp: whole-circuit lock, step, dither, supply and power
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/dsm.spice
.include $ROOT/spice/dll.spice
.include $ROOT/spice/lane.spice
.include $ROOT/spice/deskew.spice

* ---------------------------------------------------------------- timeline
* The measurement's defaults follow these times (deskew.lock --help).
.param t_en     = 20n
.param t_locked = 360n
.param t_square = 440n
.param t_stop   = 520n

* ---------------------------------------------------------------- supplies
* Both sources carry the same 50 mV, 50 MHz square wave with 200 ps edges.
Vip    vip   sqip  {vdd}
Vsq1ip sqip  sqip2 pulse(0 0.025 {t_square} 200p 200p 9.8n 20n)
Vsq2ip sqip2 0     pulse(0 -0.025 {t_square + 10n} 200p 200p 9.8n 20n)
Vrest  vrest sqr   {vdd}
Vsq1r  sqr   sqr2  pulse(0 0.025 {t_square} 200p 200p 9.8n 20n)
Vsq2r  sqr2  0     pulse(0 -0.025 {t_square + 10n} 200p 200p 9.8n 20n)

* ---------------------------------------------------------------- clock and data
* One 50 ohm source feeds REF and both lanes' DIN, so the clock passes through the line.
Vsrc srcs 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
Rsrc srcs clkin 50

* EN rises early because the preset holds the filter at VDD from the operating point.
Ven  ens 0 pwl(0 0 {t_en} 0 {t_en + 50p} {vdd})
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
* The second lane's T inputs are held low, as its decoder holds them at code 0,
* which saves the decoder's devices in every time step.
Xrbias vbn vbp rvbnf rvbpf vrest 0 lanebias
Xrline clkin dout_ref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rvbnf rvbpf vrest 0 vernier
Cw_rvbnf rvbnf 0 28f
Cw_rvbpf rvbpf 0 28f
Cw_rdin  clkin 0 10f
Cw_rdout dout_ref 0 10f

* ---------------------------------------------------------------- receiver flip-flops
Xffip  dout_ip  clkin 0 0 vrest vrest qip  sky130_fd_sc_hd__dfxtp_1
Xffref dout_ref clkin 0 0 vrest vrest qref sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- tolerance
* reltol holds for the whole run, because ngspice ignores a change at a resume.
* The co-simulation forces trtol to 1, so xtrtol 7 restores the default up to
* 10 ns before the locked window, and trtol 1 keeps the edge-to-edge noise low
* through that window. reltol 3e-4 keeps the run inside its CPU budget. The
* edge_noise_ps figure shows what it adds to the dither, and only adds to it.
* The supply window goes back to xtrtol 7 to save CPU time: its edge noise
* (about 0.5 ps rms) can only raise the supply figure, which is the largest
* shift of any edge from the locked mean.
.option reltol=3e-4

.control
save v(dout_ip) v(dout_ref) v(xdut.xdll.p9) v(xdut.xdll.p10) v(xdut.xdll.vctrl) v(vip) i(vip)
set xtrtol=7
stop when time > 350n
tran 20p 520n 0 20p

* tight tolerance through the locked window
shell python3 $ROOT/deskew/cputime.py here --name cpu_minutes_loose
unset xtrtol
delete all
stop when time > 440n
resume

* loose again through the supply window
set xtrtol=7
delete all
resume

let dout_ip = v(dout_ip)
let dout_ref = v(dout_ref)
let tap9 = v(xdut.xdll.p9)
let tap10 = v(xdut.xdll.p10)
let vctrl = v(xdut.xdll.vctrl)
let vdd_ip = v(vip)
let i_ip = -i(vip)
set filetype=binary
write lock.raw dout_ip dout_ref tap9 tap10 vctrl vdd_ip i_ip
rusage all
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
