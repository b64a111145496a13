* ============================================================================
* vctrl_search.inc: VCTRL of the locked stage delay, for held-bias benches
* ============================================================================
* Needs the source Vc on VCTRL, Vw holding the word and the taps p1 and p5.
* Leaves the found VCTRL in the variable vb and on Vc.

.control
save v(vdd) v(wordv) v(p1) v(p5)
op
let vhalf = v(vdd)/2
set vh = $&vhalf

* Secant search for the locked stage delay, t_D = 5 ns / (9 + word / 256),
* in eight runs of 12 ns. The lanes are idle here, so a 20 ps step is enough.
* A step is held to 0.15 V, because the delay rises steeply below the lock
* point and an open secant lands where no edge reaches tap 5 (0.4 V at
* fast_hot). A converged search keeps its last point instead of dividing by
* zero, and a point within 0.3 ps of the target ends it. Values live in
* variables, because each tran opens a new plot.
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
alter vc dc = $vb
let vctrl_lock = $vb
print vctrl_lock
shell python3 $ROOT/deskew/cputime.py here --name cpu_minutes_search
.endc
