* linearity: one lane swept over all codes on a locked VCDL bias
* ============================================================================
* linearity.sp: lane code sweep on the bias of a locked VCDL
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/lane.spice

* ---------------------------------------------------------------- timeline
* Code k is applied at t_sweep + k x hold. The measurement skips 6 ns after each
* change, longer than the lane's latency, and reads the next 6 ns, which hold at
* least one rising and one falling edge. The control voltage is held, so no
* modulator pattern needs averaging.
.param t_sweep = 30n
.param hold    = 12n

* ---------------------------------------------------------------- supply
Vip vip 0 {vdd}

* ---------------------------------------------------------------- clock and data
* One 50 ohm source feeds REF and DIN, as in the whole circuit. The VCDL keeps
* running through the sweep, so its bias carries the line's own kick.
Vsrc srcs 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
Rsrc srcs din 50

* ---------------------------------------------------------------- VCDL at its locked control voltage
* The search below sets Vctrl so that the word's mix of taps 9 and 10 lies one
* period after REFB, which is where the loop holds it.
Vctrl vctrls 0 1.0
Rctrl vctrls vctrl 50
Vneff neff 0 {9 + word/256}
Rneff neff 0 1meg

Xvcdl din vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vip 0 vcdl
Xmux  p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vip 0 tapmux

* Tap and bias loads as in the DLL and the macro.
Cw_p1  p1  0 4f
Cw_p2  p2  0 4f
Cw_p3  p3  0 4f
Cw_p4  p4  0 4f
Cw_p5  p5  0 4f
Cw_p6  p6  0 4f
Cw_p7  p7  0 4f
Cw_p8  p8  0 4f
Cw_p9  p9  0 4f
Cw_p10 p10 0 4f
Cw_p11 p11 0 4f
Cw_p12 p12 0 4f
Cw_fb  fb  0 5f
Cw_rrf rref 0 5f
Cw_vbn vbn 0 40f
Cw_vbp vbp 0 40f

* ---------------------------------------------------------------- code sweep
Vc3 c3s 0 pulse(0 {vdd} {t_sweep + 8*hold} 50p 50p {8*hold - 50p} {16*hold})
Vc2 c2s 0 pulse(0 {vdd} {t_sweep + 4*hold} 50p 50p {4*hold - 50p} {8*hold})
Vc1 c1s 0 pulse(0 {vdd} {t_sweep + 2*hold} 50p 50p {2*hold - 50p} {4*hold})
Vc0 c0s 0 pulse(0 {vdd} {t_sweep + hold}   50p 50p {hold - 50p}   {2*hold})
Rc3 c3s c3 50
Rc2 c2s c2 50
Rc1 c1s c1 50
Rc0 c0s c0 50

* ---------------------------------------------------------------- lane and its receiver
Xlane din dout c3 c2 c1 c0 vbn vbp vip 0 lane
Xff   dout din 0 0 vip vip q sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- reference line at code 0
* The lane's delay is read against a second line and filter on the same bias.
* From the operating point the lane filter takes over 100 ns to reach the bias
* of a switching line, which moved the delay by 75 ps, and the reference
* cancels that drift so that the sweep can start at 30 ns. Its T inputs are
* held low, as its decoder would hold them at code 0.
Xrbias vbn vbp rvbnf rvbpf vip 0 lanebias
Xrline din rout 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rvbnf rvbpf vip 0 vernier
Cw_rvbnf rvbnf 0 28f
Cw_rvbpf rvbpf 0 28f
Cw_rout  rout  0 10f
Xrff  rout din 0 0 vip vip rq sky130_fd_sc_hd__dfxtp_1

.control
save v(refb) v(p9) v(p10) v(neff) v(vip)

* ---------------------------------------------------------------- control voltage search
* Secant steps on the error of the tap mix, from two points either side of the
* typical lock near 0.78 V, at most 8 runs of 18 ns. Each run starts from its
* own operating point, so the lane bias is settled at the new voltage. A run
* whose taps show no second edge is too slow, and the next one steps up 0.1 V.
set guess = 0.76
set previous = 0
set error_previous = 0
set have_previous = 0
set found = 0
set run = 0
repeat 8
  alter vctrl dc = $guess
  tran 20p 18n 0 20p
  let half = 0.5 * v(vip)[0]
  let weight = v(neff)[0] - 9
  let delay9 = -1
  let delay10 = -1
  meas tran delay9 trig v(refb) val=$&half rise=2 targ v(p9) val=$&half rise=2
  meas tran delay10 trig v(refb) val=$&half rise=2 targ v(p10) val=$&half rise=2
  if delay9 lt 0 or delay10 lt 0
    let next = $guess + 0.1
    set have_previous = 0
  else
    let error = (1 - weight) * delay9 + weight * delay10 - 5e-9
    let stage = (error + 5e-9) / v(neff)[0] * 1e12
    if error * error lt 2.5e-23
      set found = 1
      break
    end
    if $have_previous = 1
      let next = $guess - error * ($guess - $previous) / (error - $error_previous)
    else
      let next = $guess + 0.04
    end
    if next gt $guess + 0.15
      let next = $guess + 0.15
    end
    if next lt $guess - 0.15
      let next = $guess - 0.15
    end
    set previous = $guess
    set error_previous = "$&error"
    set have_previous = 1
  end
  set guess = "$&next"
  let count = $run + 1
  set run = "$&count"
end

if $found = 0
  echo "search: no control voltage within 5 ps in 8 runs, so the bench stops here"
  quit 1
end
echo "vctrl_v = $guess"
echo "stage_delay_ps = $&stage"
shell python3 $ROOT/deskew/cputime.py here --name cpu_minutes_search

* ---------------------------------------------------------------- code sweep
save v(dout) v(rout)
alter vctrl dc = $guess
tran 20p 225n 0 20p
let dout_ip = v(dout)
let dout_ref = v(rout)
let vdd_ip = v(vip)
set filetype=binary
write linearity.raw dout_ip dout_ref vdd_ip
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
