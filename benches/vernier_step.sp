* vernier_step: step of the drawn vernier at the locked stage delay
* ============================================================================
* vernier_step.sp: extracted vernier step at the locked stage delay
* ============================================================================

* The vernier comes from the sign-off configuration (extracted layout). The
* delay line, tap selector, decoder and lane bias stay schematic.
.include $ROOT/benches/word.inc
.include $ROOT/build/xschem/vcdl.spice
.include $ROOT/build/xschem/tapmux.spice
.include $ROOT/build/xschem/thermo.spice
.include $ROOT/build/xschem/lanebias.spice
.include $ROOT/spice/lane.spice

* ---------------------------------------------------------------- supplies
Vdd vdd   0 {vdd}
Vc  vctrl 0 0.9
Vw  wordv 0 {word}

* ---------------------------------------------------------------- reference and data
* 50 ohm sources with 50 ps edges at 200 MHz. Data starts at 8.5 ns, after
* the end of every search run.
Vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Rref refs ref 50
Vdin dins 0 pulse(0 {vdd} 8.5n 50p 50p 2.45n 5n)
Rdin dins din 50

* ---------------------------------------------------------------- delay line and its tap load
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux  p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vdd 0 tapmux

* ---------------------------------------------------------------- lanes at codes 15 and 0
Xfull din outf vdd vdd vdd vdd vbn vbp vdd 0 lane
Xzero din outz 0   0   0   0   vbn vbp vdd 0 lane

* ---------------------------------------------------------------- receiver flip-flops
Xfff outf dff 0 0 vdd vdd qf sky130_fd_sc_hd__dfxtp_1
Xffz outz dff 0 0 vdd vdd qz sky130_fd_sc_hd__dfxtp_1
Vdff dff 0 0

.control
set num_threads=1
save v(vdd) v(wordv) v(p1) v(p5) v(outf) v(outz)

op
let vhalf = v(vdd)/2
set vh = $&vhalf

* ---------------------------------------------------------------- VCTRL search
* Secant search for the locked stage delay, t_D = 5 ns / (9 + word / 256),
* in eight runs of 12 ns. The lanes are idle
* here, so a 20 ps step is enough, and the locked run measures t_D again. A
* step is held to 0.15 V, because the delay rises steeply below the lock point
* and an open secant lands where no edge reaches tap 5 (0.4 V at fast_hot).
* A converged search keeps its last point instead of dividing by zero, and a
* point within 0.3 ps of the target ends it.
* Values live in variables, because each tran opens a new plot.
let locked_td = 5e-9 / (9 + v(wordv) / 256)
set target = $&locked_td
set va = 1.0
set vb = 0.8
alter vc dc = $va
tran 20p 12n
meas tran a1 when v(p1)=$vh cross=1
meas tran a5 when v(p5)=$vh cross=1
let ta = (a5 - a1)/4
set ta = $&ta
let run = 0
set run = 0
while $run lt 7
  alter vc dc = $vb
  tran 20p 12n
  meas tran b1 when v(p1)=$vh cross=1
  meas tran b5 when v(p5)=$vh cross=1
  let tb = (b5 - b1)/4
  if abs(tb - $target) < 0.3e-12
    break
  end
  let vn = $vb
  if abs(tb - $ta) > 1e-15
    let vn = $vb + ($target - tb)*($vb - $va)/(tb - $ta)
  end
  let low = $vb - 0.15
  let high = $vb + 0.15
  if vn < low
    let vn = low
  end
  if vn > high
    let vn = high
  end
  set va = $vb
  set ta = $&tb
  set vb = $&vn
  let run = $run + 1
  set run = $&run
end

* ---------------------------------------------------------------- locked run
* The drawn lane is slower than the schematic one, so the falling data edge
* at 11 ns needs the longer run.
alter vc dc = $vb
tran 5p 20n 0 10p
meas tran c1 when v(p1)=$vh cross=3
meas tran c5 when v(p5)=$vh cross=3
meas tran d1 when v(p1)=$vh cross=4
meas tran d5 when v(p5)=$vh cross=4
meas tran full_r when v(outf)=$vh rise=1
meas tran zero_r when v(outz)=$vh rise=1
meas tran full_f when v(outf)=$vh fall=1
meas tran zero_f when v(outz)=$vh fall=1

* A rising data edge meets a falling cell edge in the eight odd stages and a
* rising one in the seven even stages, and the other way round on falling
* data. The two full-code delays therefore give both cell-edge steps, as the
* mean over their stages.
let td_ps = ((c5 - c1) + (d5 - d1))/8*1e12
let step_rise_ps = (full_r - zero_r)/15*1e12
let step_fall_ps = (full_f - zero_f)/15*1e12
let cell_fall_step_ps = (step_rise_ps + step_fall_ps)/2 + 15*(step_rise_ps - step_fall_ps)/2
let cell_rise_step_ps = (step_rise_ps + step_fall_ps)/2 - 15*(step_rise_ps - step_fall_ps)/2
let vctrl_lock = $vb
let step_ps = step_rise_ps
if abs(step_fall_ps - 10) > abs(step_rise_ps - 10)
  let step_ps = step_fall_ps
end
print td_ps
print vctrl_lock
print step_rise_ps
print step_fall_ps
print cell_rise_step_ps
print cell_fall_step_ps
print step_ps
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
