* code_change: a lane passing the clock while its code changes
* ============================================================================
* code_change.sp: DOUT edges while CODE changes mid-line
* ============================================================================

.include $ROOT/benches/word.inc
.include $ROOT/spice/lane.spice

* ---------------------------------------------------------------- supply
Vip vip 0 {vdd}

* ---------------------------------------------------------------- reference and data
* REF runs throughout for the VCDL. DIN is a burst of 27 cycles that ends 17.5 ns
* before the run, so every DIN edge has left the lane by then.
Vref refs 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
Rref refs ref 50
Vdin dins 0 pulse(0 {vdd} 30n 50p 50p 2.45n 5n 27)
Rdin dins din 50

* ---------------------------------------------------------------- VCDL at its locked control voltage
Vctrl vctrls 0 1.0
Rctrl vctrls vctrl 50
Vneff neff 0 {9 + word/256}
Rneff neff 0 1meg

Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vip 0 vcdl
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

* ---------------------------------------------------------------- code changes
* Twelve changes 10 ns apart, each 208 ps later against the DIN edges than the
* one before, so they land on edges at every stage of the line. The codes run
* 0, 15, 0, 15, 0, 8, 7, 8, 7, 1, 14, 0, 15 and include both changes of all bits.
Vc3 c3s 0 pwl(0 0 40.000n 0 40.050n {vdd} 50.208n {vdd} 50.258n 0 60.417n 0 60.467n {vdd} 70.625n
+ {vdd} 70.675n 0 80.833n 0 80.883n {vdd} 91.042n {vdd} 91.092n 0 101.250n 0 101.300n {vdd} 111.458n
+ {vdd} 111.508n 0 131.875n 0 131.925n {vdd} 142.083n {vdd} 142.133n 0 152.292n 0 152.342n {vdd})
Vc2 c2s 0 pwl(0 0 40.000n 0 40.050n {vdd} 50.208n {vdd} 50.258n 0 60.417n 0 60.467n {vdd} 70.625n
+ {vdd} 70.675n 0 91.042n 0 91.092n {vdd} 101.250n {vdd} 101.300n 0 111.458n 0 111.508n {vdd}
+ 121.667n {vdd} 121.717n 0 131.875n 0 131.925n {vdd} 142.083n {vdd} 142.133n 0 152.292n 0 152.342n
+ {vdd})
Vc1 c1s 0 pwl(0 0 40.000n 0 40.050n {vdd} 50.208n {vdd} 50.258n 0 60.417n 0 60.467n {vdd} 70.625n
+ {vdd} 70.675n 0 91.042n 0 91.092n {vdd} 101.250n {vdd} 101.300n 0 111.458n 0 111.508n {vdd}
+ 121.667n {vdd} 121.717n 0 131.875n 0 131.925n {vdd} 142.083n {vdd} 142.133n 0 152.292n 0 152.342n
+ {vdd})
Vc0 c0s 0 pwl(0 0 40.000n 0 40.050n {vdd} 50.208n {vdd} 50.258n 0 60.417n 0 60.467n {vdd} 70.625n
+ {vdd} 70.675n 0 91.042n 0 91.092n {vdd} 101.250n {vdd} 101.300n 0 111.458n 0 111.508n {vdd}
+ 131.875n {vdd} 131.925n 0 152.292n 0 152.342n {vdd})
Rc3 c3s c3 50
Rc2 c2s c2 50
Rc1 c1s c1 50
Rc0 c0s c0 50

* ---------------------------------------------------------------- lane and its receiver
Xlane din dout c3 c2 c1 c0 vbn vbp vip 0 lane
Xff   dout ref 0 0 vip vip q sky130_fd_sc_hd__dfxtp_1

.control
save v(refb) v(p9) v(p10) v(neff) v(vip)

* ---------------------------------------------------------------- control voltage search
* Bisection until both ends of the bracket are measured, then false position
* with the Illinois correction, at most 12 runs of 20 ns. Each run starts from
* its own operating point, so the lane bias is settled at the new voltage.
set low = 0.6
set high = 1.2
set error_low = 0
set error_high = 0
set have_low = 0
set have_high = 0
set side = 0
set found = 0
set guess = 0.9
set run = 0
repeat 12
  alter vctrl dc = $guess
  tran 20p 20n 0 20p
  let top = v(vip)[0]
  if $high gt top
    set high = "$&top"
  end
  let half = 0.5 * top
  let weight = v(neff)[0] - 9
  let delay9 = -1
  let delay10 = -1
  meas tran delay9 trig v(refb) val=$&half rise=2 targ v(p9) val=$&half rise=2
  meas tran delay10 trig v(refb) val=$&half rise=2 targ v(p10) val=$&half rise=2
  if delay9 lt 0 or delay10 lt 0
    * too slow for the run to show the tap edges
    set low = $guess
    set have_low = 0
  else
    let error = (1 - weight) * delay9 + weight * delay10 - 5e-9
    let stage = (error + 5e-9) / v(neff)[0] * 1e12
    if error * error lt 1e-22
      set found = 1
      break
    end
    if error gt 0
      set low = $guess
      set error_low = "$&error"
      set have_low = 1
      if $side = -1
        let halved = $error_high / 2
        set error_high = "$&halved"
      end
      set side = -1
    else
      set high = $guess
      set error_high = "$&error"
      set have_high = 1
      if $side = 1
        let halved = $error_low / 2
        set error_low = "$&halved"
      end
      set side = 1
    end
  end
  if $have_low + $have_high = 2
    let next = ($low * $error_high - $high * $error_low) / ($error_high - $error_low)
  else
    let next = ($low + $high) / 2
  end
  set guess = "$&next"
  let count = $run + 1
  set run = "$&count"
end

if $found = 0
  echo "search: no control voltage within 10 ps in 12 runs, so the bench stops here"
  quit 1
end
echo "vctrl_v = $guess"
echo "stage_delay_ps = $&stage"
shell python3 $ROOT/deskew/cputime.py here --name cpu_minutes_search

* ---------------------------------------------------------------- burst
save v(dout) v(din)
alter vctrl dc = $guess
tran 20p 180n 0 20p
let dout = v(dout)
let din = v(din)
let vdd_ip = v(vip)
set filetype=binary
write code_change.raw din dout vdd_ip
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
