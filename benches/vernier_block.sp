* vernier_block: vernier step against the locked stage delay
* ============================================================================
* vernier_block.sp: vernier step, cell-edge steps and lane power
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/lane.spice

* ---------------------------------------------------------------- supplies
Vdd   vdd   0 {vdd}
Vlane vlane 0 {vdd}
Vc    vctrl 0 0.9
Vneff neff  0 {9 + word/256}
Rneff neff  0 1meg

* Starting point of the search; a caller that knows the VCDL curve may set it.
.param v_guess = 0.8
Vguess guess 0 {v_guess}
Rguess guess 0 1meg

* ---------------------------------------------------------------- reference and data
* 50 ohm sources with 50 ps edges, both at 200 MHz. Data starts at 8.5 ns, so
* the search runs, which end there, carry no edges through the lanes.
Vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Rref refs ref 50
Vdin dins 0 pulse(0 {vdd} 8.5n 50p 50p 2.45n 5n)
Rdin dins din 50

* ---------------------------------------------------------------- delay line and its tap load
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux  p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vdd 0 tapmux

* ---------------------------------------------------------------- lanes
* Code 15 on its own supply for power, code 1 for the cell-edge steps, code 0
* as the reference
Xfull din outf vlane vlane vlane vlane vbn vbp vlane 0 lane
Xone  din outo 0     0     0     vdd   vbn vbp vdd   0 lane
Xzero din outz 0     0     0     0     vbn vbp vdd   0 lane

* ---------------------------------------------------------------- receiver flip-flops
Xfff outf dff 0 0 vlane vlane qf sky130_fd_sc_hd__dfxtp_1
Xffo outo dff 0 0 vdd   vdd   qo sky130_fd_sc_hd__dfxtp_1
Xffz outz dff 0 0 vdd   vdd   qz sky130_fd_sc_hd__dfxtp_1
Vdff dff 0 0

.control
set num_threads=1
save v(vdd) v(neff) v(guess) v(p1) v(p5) v(outf) v(outo) v(outz) v(din) i(vlane)

op
let vhalf = v(vdd)/2
set vh = $&vhalf

* ---------------------------------------------------------------- VCTRL search
* Secant search for t_D = 5 ns / N_eff of the word on 1/t_D, which the
* degenerated bias generator makes nearly linear in VCTRL, from 20 mV either
* side of v_guess, at most five runs, until t_D is within 0.05 %. Each run
* starts from the operating point at its VCTRL, so the first edge through the
* line already sees settled bias. A step is held within 0.25 V, because 1/t_D
* bends at low VCTRL. Values live in variables, because each tran opens a new
* plot.
let target = 5n / v(neff)
set target = "$&target"
let upper = v(guess) + 0.02
let lower = v(guess) - 0.02
set va = "$&upper"
set vb = "$&lower"
alter vc dc = $va
tran 5p 8.5n 0 20p
meas tran a1 when v(p1)=$vh cross=1
meas tran a5 when v(p5)=$vh cross=1
let ra = 4/(a5 - a1)
set ra = $&ra
let run = 0
set run = 0
while $run lt 4
  alter vc dc = $vb
  tran 5p 8.5n 0 20p
  meas tran b1 when v(p1)=$vh cross=1
  meas tran b5 when v(p5)=$vh cross=1
  let rb = 4/(b5 - b1)
  if abs(rb * $target - 1) lt 5e-4
    break
  end
  let vn = $vb + (1/$target - rb)*($vb - $va)/(rb - $ra)
  if vn < $vb - 0.25
    let vn = $vb - 0.25
  end
  if vn > $vb + 0.25
    let vn = $vb + 0.25
  end
  if vn < 0.4
    let vn = 0.4
  end
  if vn > 1.6
    let vn = 1.6
  end
  set va = $vb
  set ra = $&rb
  set vb = $&vn
  let run = $run + 1
  set run = $&run
end

* ---------------------------------------------------------------- locked run
* Edges are read at the eleventh data period, near 60 ns. From the operating
* point the lane filters take some 50 ns to reach the bias of a switching line,
* which raises the step by about 4 %, so earlier edges read low.
alter vc dc = $vb
tran 2p 70n 0 20p
meas tran c1 when v(p1)=$vh cross=21
meas tran c5 when v(p5)=$vh cross=21
meas tran d1 when v(p1)=$vh cross=22
meas tran d5 when v(p5)=$vh cross=22
meas tran full_r when v(outf)=$vh rise=11
meas tran one_r when v(outo)=$vh rise=11
meas tran zero_r when v(outz)=$vh rise=11
meas tran full_f when v(outf)=$vh fall=11
meas tran one_f when v(outo)=$vh fall=11
meas tran zero_f when v(outz)=$vh fall=11
meas tran din_r when v(din)=$vh rise=11
meas tran qlane integ i(vlane) from=60.5n to=65.5n

* A rising data edge meets a falling cell edge in odd stages, so stage 1 of the
* code-1 lane gives the falling-edge step on rising data and the rising-edge
* step on falling data.
let td_ps = ((c5 - c1) + (d5 - d1))/8*1e12
let step_rise_ps = (full_r - zero_r)/15*1e12
let step_fall_ps = (full_f - zero_f)/15*1e12
let cell_fall_step_ps = (one_r - zero_r)*1e12
let cell_rise_step_ps = (one_f - zero_f)*1e12
let cell_edge_mismatch_pct = 100*abs(cell_rise_step_ps - cell_fall_step_ps)/(cell_rise_step_ps + cell_fall_step_ps)*2
let ratio_rise_permil = step_rise_ps/td_ps*1000
let ratio_fall_permil = step_fall_ps/td_ps*1000
let vctrl_lock = $vb
let lane_power_mw = -qlane/5n*v(vdd)[0]*1e3
let lane0_ps = (zero_r - din_r)*1e12
print td_ps
print step_rise_ps
print step_fall_ps
print cell_rise_step_ps
print cell_fall_step_ps
print cell_edge_mismatch_pct
print ratio_rise_permil
print ratio_fall_permil
print vctrl_lock
print lane_power_mw
print lane0_ps
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
