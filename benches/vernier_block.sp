* vernier_block: step and its ratio to the VCDL stage delay
* ============================================================================
* vernier_block.sp: vernier step against t_D, lane energy per edge
* ============================================================================

.include $ROOT/spice/lane.spice

Vdd   vdd 0 {vdd}
Vlane vlane 0 {vdd}
Vc    vctrl 0 0.85

* reference and data, 50 ohm sources with 50 ps edges
Vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Rref refs ref 50
Vdin dins 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Rdin dins din 50

* VCDL on the tapmux load sets VBN and VBP
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vdd 0 tapmux

* lane at code 15 on its own supply, lane at code 0, both through their bias filters
Xfull din outf vlane vlane vlane vlane vbn vbp vlane 0 lane
Xzero din outz 0 0 0 0 vbn vbp vdd 0 lane

* receiver flip-flops
Xfff outf clk 0 0 vlane vlane qf sky130_fd_sc_hd__dfxtp_1
Xffz outz clk 0 0 vdd vdd qz sky130_fd_sc_hd__dfxtp_1
Vclk clk 0 0

.control
set num_threads=1
save v(p1) v(p5) v(outf) v(outz) v(vdd) i(vlane) v(din) v(vbn) v(xfull.vbnf)

op
let vhalf = v(vdd)/2
set vh = $&vhalf

* secant search for t_D = 5 ns / 9.5, six runs at most
* Values live in variables, because each tran opens a new plot.
set target = 526.3158e-12
set va = 0.8
set vb = 0.9
alter vc dc = $va
tran 5p 24n
meas tran a1 when v(p1)=$vh rise=2
meas tran a5 when v(p5)=$vh rise=2
let ta = (a5 - a1)/4
set ta = $&ta
let run = 0
set run = 0
while $run lt 5
  alter vc dc = $vb
  tran 5p 24n
  meas tran b1 when v(p1)=$vh rise=2
  meas tran b5 when v(p5)=$vh rise=2
  let tb = (b5 - b1)/4
  let vn = $vb + ($target - tb)*($vb - $va)/(tb - $ta)
  set va = $vb
  set ta = $&tb
  set vb = $&vn
  let run = $run + 1
  set run = $&run
end

* final run at the found VCTRL
alter vc dc = $vb
tran 5p 44n
meas tran c1 when v(p1)=$vh rise=3
meas tran c5 when v(p5)=$vh rise=3
meas tran d1 when v(p1)=$vh fall=3
meas tran d5 when v(p5)=$vh fall=3
meas tran fr when v(outf)=$vh rise=5
meas tran zr when v(outz)=$vh rise=5
meas tran ff when v(outf)=$vh fall=5
meas tran zf when v(outz)=$vh fall=5
meas tran qlane integ i(vlane) from=20n to=40n
meas tran dr when v(din)=$vh rise=5
meas tran vbn_mean avg v(vbn) from=20n to=40n
meas tran vbnf_mean avg v(xfull.vbnf) from=20n to=40n
let lane0_ps = (zr - dr)*1e12
let td_ps = ((c5 - c1) + (d5 - d1))/8*1e12
let step_rise_ps = (fr - zr)/15*1e12
let step_fall_ps = (ff - zf)/15*1e12
let ratio_rise_permil = step_rise_ps/td_ps*1000
let ratio_fall_permil = step_fall_ps/td_ps*1000
let vctrl_lock = $vb
let energy_fj = -qlane*v(vdd)[0]/8*1e15
let lane_power_mw = energy_fj*1e-15*4e8*1e3
print td_ps
print step_rise_ps
print step_fall_ps
print ratio_rise_permil
print ratio_fall_permil
print vctrl_lock
print energy_fj
print lane_power_mw
print lane0_ps
print vbn_mean
print vbnf_mean
.endc
.end
