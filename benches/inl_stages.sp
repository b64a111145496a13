* inl_stages: step of every vernier stage in three mismatched lanes
* ============================================================================
* inl_stages.sp: vernier stage steps on a locked VCDL bias
* ============================================================================

.include $ROOT/benches/word.inc

* ---------------------------------------------------------------- supplies and control
Vdd   vdd   0 {vdd}
Vc    vctrl 0 0.8
Vneff neff  0 {9 + word/256}
Rneff neff  0 1meg

* ---------------------------------------------------------------- reference and data
* Data starts at 8.5 ns, so the search runs, which end there, carry no edges
* through the lanes.
Vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Rref refs ref 50
Vdin dins 0 pulse(0 {vdd} 8.5n 50p 50p 2.45n 5n)
Rdin dins din 50

* ---------------------------------------------------------------- delay line and its tap load
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux  p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vdd 0 tapmux
Cw_vbn vbn 0 40f
Cw_vbp vbp 0 40f

* ---------------------------------------------------------------- stage selects
* Code c holds for the rising data edge at t_code + 5c ns and the falling one
* 2.5 ns later. T[k] turns on 1.25 ns after the last edge of code k - 1 has
* passed stage k, which is half way to the first edge of code k, so no edge
* meets a stage while its load moves.
.param tcell  = {2.5n / (9 + word/256)}
.param t_code = 28.5n
.param first  = {t_code - 1.25n}
Vt1  t1  0 pulse(0 {vdd} {first +  1 * (5n + tcell)} 50p 50p 1u 2u)
Vt2  t2  0 pulse(0 {vdd} {first +  2 * (5n + tcell)} 50p 50p 1u 2u)
Vt3  t3  0 pulse(0 {vdd} {first +  3 * (5n + tcell)} 50p 50p 1u 2u)
Vt4  t4  0 pulse(0 {vdd} {first +  4 * (5n + tcell)} 50p 50p 1u 2u)
Vt5  t5  0 pulse(0 {vdd} {first +  5 * (5n + tcell)} 50p 50p 1u 2u)
Vt6  t6  0 pulse(0 {vdd} {first +  6 * (5n + tcell)} 50p 50p 1u 2u)
Vt7  t7  0 pulse(0 {vdd} {first +  7 * (5n + tcell)} 50p 50p 1u 2u)
Vt8  t8  0 pulse(0 {vdd} {first +  8 * (5n + tcell)} 50p 50p 1u 2u)
Vt9  t9  0 pulse(0 {vdd} {first +  9 * (5n + tcell)} 50p 50p 1u 2u)
Vt10 t10 0 pulse(0 {vdd} {first + 10 * (5n + tcell)} 50p 50p 1u 2u)
Vt11 t11 0 pulse(0 {vdd} {first + 11 * (5n + tcell)} 50p 50p 1u 2u)
Vt12 t12 0 pulse(0 {vdd} {first + 12 * (5n + tcell)} 50p 50p 1u 2u)
Vt13 t13 0 pulse(0 {vdd} {first + 13 * (5n + tcell)} 50p 50p 1u 2u)
Vt14 t14 0 pulse(0 {vdd} {first + 14 * (5n + tcell)} 50p 50p 1u 2u)
Vt15 t15 0 pulse(0 {vdd} {first + 15 * (5n + tcell)} 50p 50p 1u 2u)

* ---------------------------------------------------------------- lanes
* Three lines on the VCDL's own bias rails, without the lane filter: from the
* operating point that filter drifts for over 100 ns, which would enter every
* step read 5 ns apart. Each line is its own mismatch draw. The rails still
* settle for some 30 ns after the line starts, so every delay is read against
* a fourth line held at code 0.
Xl1 din out1 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vbn vbp vdd 0 vernier
Xl2 din out2 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vbn vbp vdd 0 vernier
Xl3 din out3 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 vbn vbp vdd 0 vernier
Xff1 out1 din 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xff2 out2 din 0 0 vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
Xff3 out3 din 0 0 vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
Xl0 din out0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbp vdd 0 vernier
Xff0 out0 din 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
Cw_out0 out0 0 10f
Cw_din  din  0 30f
Cw_out1 out1 0 10f
Cw_out2 out2 0 10f
Cw_out3 out3 0 10f

.control
set num_threads=1
save v(vdd) v(neff) v(p1) v(p5) v(din) v(out0) v(out1) v(out2) v(out3)

op
let vhalf = v(vdd)/2
set vh = $&vhalf

* ---------------------------------------------------------------- VCTRL search
* Secant steps on 1/t_D from P1 to P5, four runs, from either side of the
* typical lock.
let target = 5n / v(neff)
set target = "$&target"
set va = 0.82
set vb = 0.78
alter vc dc = $va
tran 5p 8.5n 0 20p
meas tran a1 when v(p1)=$vh cross=1
meas tran a5 when v(p5)=$vh cross=1
let ra = 4/(a5 - a1)
set ra = $&ra
let run = 0
set run = 0
while $run lt 3
  alter vc dc = $vb
  tran 5p 8.5n 0 20p
  meas tran b1 when v(p1)=$vh cross=1
  meas tran b5 when v(p5)=$vh cross=1
  let rb = 4/(b5 - b1)
  let vn = $vb + (1/$target - rb)*($vb - $va)/(rb - $ra)
  if vn < $vb - 0.25
    let vn = $vb - 0.25
  end
  if vn > $vb + 0.25
    let vn = $vb + 0.25
  end
  set va = $vb
  set ra = $&rb
  set vb = $&vn
  let run = $run + 1
  set run = $&run
end
echo "vctrl_v = $vb"

* ---------------------------------------------------------------- code sweep
alter vc dc = $vb
tran 5p 112n 0 20p
let din = v(din)
let out1 = v(out1)
let out2 = v(out2)
let out3 = v(out3)
let out0 = v(out0)
let vdd_ip = v(vdd)
set filetype=binary
write inl_stages.raw din out0 out1 out2 out3 vdd_ip
.endc
.end
