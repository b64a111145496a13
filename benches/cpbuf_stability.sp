* cpbuf_stability: loop gain of the dump-node follower across the lock window
* ============================================================================
* cpbuf_stability.sp: phase margin of the charge pump's dump-node follower
* ============================================================================

* ---------------------------------------------------------------- supply and bias
* The tail is biased as in the pump: a kit poly resistor into one mirror unit.
Vdd vdd 0 {vdd}
XRB vbn vdd 0 sky130_fd_pr__res_high_po W=1 L=163 mult=1 m=1
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1

* ---------------------------------------------------------------- input level
.param level = 0.9
Vin inp 0 {level}

* ---------------------------------------------------------------- follower, loop broken for AC
* The inductor closes the loop at DC and the capacitor injects the test signal.
Xbuf inp inn vbn out vdd 0 cpbuf
Lbreak out inn 1G
Cbreak inn test 1
Vtest test 0 dc 0 ac 1

* ---------------------------------------------------------------- dump-node load as in the pump
XMC 0 out 0 0 sky130_fd_pr__nfet_01v8 L=10 W=20 nf=2 ad=2.9 as=2.9 pd=22 ps=22 nrd=0 nrs=0 sa=0 sb=0 sd=0 m=1
Csw out 0 20f

.control
set num_threads=1
op
let top = v(vdd) - 0.5
set top_v = $&top
setplot const
let pm_min = 180
let gain_min = 1000
let ugf_min = 1e12
foreach point 0 1 2 3 4
  let value = 0.5 + ($top_v - 0.5) * $point / 4
  alterparam level = $&value
  reset
  ac dec 20 1k 10G
  let loop = -v(out) / v(inn)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db=0 fall=1 > /dev/null
  meas ac phase_at_ugf find loop_deg at=ugf > /dev/null
  let margin = 180 + phase_at_ugf
  let dc_db = loop_db[0]
  echo level $&value dc_gain_db $&dc_db ugf_hz $&ugf phase_margin_deg $&margin
  let pm_min = min(pm_min, margin)
  let gain_min = min(gain_min, dc_db)
  let ugf_min = min(ugf_min, ugf)
end
let phase_margin_deg = pm_min
let dc_gain_db = gain_min
let ugf_mhz = ugf_min / 1e6
echo "phase_margin_deg = $&phase_margin_deg"
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
