* lock_drawn: whole deskew delay on the drawn lanes with data unrelated to REF
* ============================================================================
* lock_drawn.sp: whole-circuit lock on the drawn lanes with unrelated data
* ============================================================================

* The lock bench up to the end of its locked window, with both lanes' vernier
* from the drawn layout (the configuration's extracted netlist) and DIN from a
* kit buffer driven by a clock of its own. The supply row on the drawn lanes
* is read on a held bias (supply_drawn).
.include $ROOT/benches/word.inc
.include $ROOT/spice/dsm.spice
.include $ROOT/spice/dll.spice
.include $ROOT/spice/lane.spice
.include $ROOT/spice/deskew.spice

* ---------------------------------------------------------------- timeline
* The measurement's windows follow these times (the bench's post line).
.param t_en     = 20n
.param data_mhz = 185
.param t_data   = {1u / data_mhz}

* ---------------------------------------------------------------- supplies
Vip   vip   0 {vdd}
Vrest vrest 0 {vdd}

* ---------------------------------------------------------------- clock and data
Vsrc srcs 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
Rsrc srcs clkin 50
Vdat dats 0 pulse(0 {vdd} 3.3n 50p 50p {t_data / 2 - 50p} {t_data})
Rdat dats datb 50
Xdbuf datb 0 0 vrest vrest din sky130_fd_sc_hd__buf_2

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
Xdut vip 0 clkin en w7 w6 w5 w4 w3 w2 w1 w0 vip vip vip vip din dout_ip vbn vbp deskew
* The second lane's T inputs are held low, as its decoder holds them at code 0.
Xrbias vbn vbp rvbnf rvbpf vrest 0 lanebias
Xrline din dout_ref 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rvbnf rvbpf vrest 0 vernier
Cw_rvbnf rvbnf 0 28f
Cw_rvbpf rvbpf 0 28f
Cw_rdin  din 0 10f
Cw_rdout dout_ref 0 10f

* ---------------------------------------------------------------- receiver flip-flops
Xffip  dout_ip  clkin 0 0 vrest vrest qip  sky130_fd_sc_hd__dfxtp_1
Xffref dout_ref clkin 0 0 vrest vrest qref sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- tolerance
* As in the lock bench: xtrtol 7 up to 10 ns before the locked window and
* trtol 1 through it.
.option reltol=3e-4

.control
save v(dout_ip) v(dout_ref) v(xdut.xdll.p9) v(xdut.xdll.p10) v(xdut.xdll.vctrl) v(vip) i(vip)
set xtrtol=7
stop when time > 350n
tran 20p 440n 0 20p

* tight tolerance through the locked window
shell python3 $ROOT/deskew/cputime.py here --name cpu_minutes_loose
unset xtrtol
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
write lock_drawn.raw dout_ip dout_ref tap9 tap10 vctrl vdd_ip i_ip
rusage all
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
