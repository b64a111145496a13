* vcdl_block: VCDL stage delay against VCTRL, lock window
* ============================================================================
* vcdl_block.sp: stage delay and bias current of the loaded VCDL
* ============================================================================

* ---------------------------------------------------------------- supplies and control
Vdd  vdd   0 {vdd}
Vc   vctrl 0 0.9

* ---------------------------------------------------------------- reference
* The 200 MHz reference as in the loop, 50 ohm, 50 ps edges. A single edge into
* an idle line reads about three times slower at slow_cold than the running line.
Vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Rref refs ref 50

* ---------------------------------------------------------------- line and its loads
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux  p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vdd 0 tapmux
Xclk  p10b 0 0 vdd vdd p10b_buf sky130_fd_sc_hd__buf_1
Cw_p1  p1  0 4f
Cw_p2  p2  0 4f
Cw_p9  p9  0 4f
Cw_p10 p10 0 4f

.control
set num_threads=1
save v(p1) v(p2) v(p9) v(p10) v(vdd) i(vdd)

* ---------------------------------------------------------------- corner supply
* Results live in the const plot, so they survive every later analysis.
op
let vhalf = v(vdd)/2
let vtopv = v(vdd) - 0.5
set vh = $&vhalf
set vt = $&vtopv
setplot const
let vtop = $vt

* ---------------------------------------------------------------- sweep
* t_D is the mean of the P1 to P2 and P9 to P10 spacings of rising and falling
* edges after 20 ns, each read from one edge to the next edge of the later tap,
* so it holds for any t_D under one period. VCTRL = 0 shows the floor current
* alone; where it carries no edge the figure reads far above a period. The cell
* current is the idle supply current over 1.125, because the VBN and VBP branches
* carry half of it each and the control branch a quarter of that.
setplot const
let points = 9
let vset = vector(10)
let tds = vector(10)
let ibias = vector(10)
let k = 0
while k le points
  if k eq 0
    let value = 0
  else
    let value = 0.5 + (vtop - 0.5) * (k - 1) / (points - 1)
  end
  let vset[k] = value
  alter vc dc = $&value
  op
  let ibias[k] = -i(vdd)/1.125
  tran 10p 30n 0 20p
  let sum = 0
  foreach pair 1 9
    let first = 0
    let second = 1
    let firstf = 0
    let secondf = 1
    if $pair eq 1
      meas tran first when v(p1)=$vh rise=1 td=20n
      meas tran second when v(p2)=$vh rise=1 from=first
      meas tran firstf when v(p1)=$vh fall=1 td=20n
      meas tran secondf when v(p2)=$vh fall=1 from=firstf
    else
      meas tran first when v(p9)=$vh rise=1 td=20n
      meas tran second when v(p10)=$vh rise=1 from=first
      meas tran firstf when v(p9)=$vh fall=1 td=20n
      meas tran secondf when v(p10)=$vh fall=1 from=firstf
    end
    let sum = sum + (second - first) + (secondf - firstf)
  end
  let tds[k] = sum / 4
  let tdp = tds[k]*1e12
  let ibp = ibias[k]*1e6
  echo vctrl $&value td_ps $&tdp ibias_ua $&ibp
  let k = k + 1
end
let td_zero_ps = tds[0]*1e12
let td_bottom_ps = tds[1]*1e12
let td_top_ps = tds[9]*1e12
echo "td_zero_ps = $&td_zero_ps"
echo "td_bottom_ps = $&td_bottom_ps"
echo "td_top_ps = $&td_top_ps"
setplot const

* ---------------------------------------------------------------- lock figures
* VCTRL at t_D = 5 ns / 9.5 by linear interpolation, gain as the local slope,
* and t_0 as the intercept of t_D against 1/I between the two bracketing points.
let target = 5n / 9.5
let vlock = 0
let gain = 0
let t0 = 0
let k = 1
while k lt points
  if (tds[k] ge target) and (tds[k+1] lt target)
    let vlock = vset[k] + (vset[k+1] - vset[k]) * (tds[k] - target) / (tds[k] - tds[k+1])
    let gain = (tds[k] - tds[k+1]) / (vset[k+1] - vset[k])
    let t0 = (tds[k+1]*ibias[k+1] - tds[k]*ibias[k]) / (ibias[k+1] - ibias[k])
  end
  let k = k + 1
end
let vctrl_lock = vlock
let gain_ps_per_mv = gain * 1e9
let t0_over_tcell_pct = t0 / target * 100
let lock_margin_bottom_v = vlock - 0.5
let lock_margin_top_v = vtop - vlock
echo "vctrl_lock = $&vctrl_lock"
echo "gain_ps_per_mv = $&gain_ps_per_mv"
echo "t0_over_tcell_pct = $&t0_over_tcell_pct"
echo "lock_margin_bottom_v = $&lock_margin_bottom_v"
echo "lock_margin_top_v = $&lock_margin_top_v"
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
