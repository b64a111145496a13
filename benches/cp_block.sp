Charge pump block testbench
* ============================================================================
* cp_block.sp: charge pump currents and preset time
* ============================================================================

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vddo  vddo  0 {vdd}
vddp  vddp  0 {vdd}
vss   vss   0 0

* ---------------------------------------------------------------- output levels
.param lv0 = 0.5
.param lv1 = {0.5 + (vdd - 1) / 4}
.param lv2 = {0.5 + (vdd - 1) / 2}
.param lv3 = {0.5 + 3 * (vdd - 1) / 4}
.param lv4 = {vdd - 0.5}

* ---------------------------------------------------------------- pulsed pump
* The held source also sits on the internal c1 node, because a DC pump
* current would otherwise drop 0.5 V across the ladder resistor.
xdut  up upb dn dnb 0 vctrl vdd vss cp
vout  vctrl   0 pwl(0 {lv0} 60n {lv0} 61n {lv1} 120n {lv1} 121n {lv2} 180n {lv2} 181n {lv3} 240n {lv3} 241n {lv4})
vc1   xdut.c1 0 pwl(0 {lv0} 60n {lv0} 61n {lv1} 120n {lv1} 121n {lv2} 180n {lv2} 181n {lv3} 240n {lv3} 241n {lv4})

vup   up   0 pulse(0 {vdd} 20n 100p 100p 20n 60n)
vupb  upb  0 pulse({vdd} 0 20n 100p 100p 20n 60n)
vdn   dn   0 pulse(0 {vdd} 40n 100p 100p 20n 60n)
vdnb  dnb  0 pulse({vdd} 0 40n 100p 100p 20n 60n)

* ---------------------------------------------------------------- idle pump
* Leakage is read 45 ns after each level step, once the internal nodes of
* the idle stacks have followed the output.
xoff  0 vddo 0 vddo 0 vctrlo vddo vss cp
voffo vctrlo  0 pwl(0 {lv0} 60n {lv0} 61n {lv1} 120n {lv1} 121n {lv2} 180n {lv2} 181n {lv3} 240n {lv3} 241n {lv4})
voff1 xoff.c1 0 pwl(0 {lv0} 60n {lv0} 61n {lv1} 120n {lv1} 121n {lv2} 180n {lv2} 181n {lv3} 240n {lv3} 241n {lv4})

* ---------------------------------------------------------------- pulses as at lock
* UP and DN for 400 ps together every 5 ns, as the PFD's reset pulse at lock.
* Any net charge is a static phase offset of the loop.
xlock ulk ulkb dlk dlkb 0 vctrll vdd vss cp
vlko  vctrll    0 pwl(0 {lv0} 60n {lv0} 61n {lv1} 120n {lv1} 121n {lv2} 180n {lv2} 181n {lv3} 240n {lv3} 241n {lv4})
vlk1  xlock.c1  0 pwl(0 {lv0} 60n {lv0} 61n {lv1} 120n {lv1} 121n {lv2} 180n {lv2} 181n {lv3} 240n {lv3} 241n {lv4})
vulk  ulk  0 pulse(0 {vdd} 2n 50p 50p 400p 5n)
vulkb ulkb 0 pulse({vdd} 0 2n 50p 50p 400p 5n)
vdlk  dlk  0 pulse(0 {vdd} 2n 50p 50p 400p 5n)
vdlkb dlkb 0 pulse({vdd} 0 2n 50p 50p 400p 5n)

* ---------------------------------------------------------------- preset from an empty filter
xpre  0 vddp 0 vddp preset vctrlp vddp vss cp
vpre  preset 0 pwl(0 0 2n 0 2.1n {vdd})
.ic v(vctrlp)=0 v(xpre.c1)=0

* ---------------------------------------------------------------- ladder filter
* An idle pump with a 1 A small-signal current into C1. At one frequency the
* two node voltages give C1 + C2, R C2 and R C1 C2 / (C1 + C2).
xac   0 vdd 0 vdd 0 vctrla vdd vss cp
iac   0 xac.c1 dc 0 ac 1

.control
set num_threads=1
save i(vc1) i(voff1) i(vddo) i(vlk1) i(vlko) v(vdd) v(vctrlp) v(xpre.c1) v(preset) v(vctrl) v(vctrla) v(xac.c1)
tran 10p 300n 0 20p

* ---------------------------------------------------------------- currents per level
* Each meas result is cleared first, because a failed meas would keep the
* previous level's value.
* UP and DN are read against the idle pump at the same level. Below its
* release near 0.55 V the start path feeds C1 with or without a pulse, and
* that current belongs to neither source. The idle figure still shows it.
let iup = vector(5)
let idn = vector(5)
let ioff = vector(5)
let qlock = vector(5)
let k = 0
while k lt 5
  let t0 = k * 60n
  let a = t0 + 45n
  let b = t0 + 59n
  unlet off_avg
  meas tran off_avg avg i(voff1) from=$&a to=$&b > /dev/null
  let a = t0 + 30n
  let b = t0 + 39n
  unlet up_avg
  meas tran up_avg avg i(vc1) from=$&a to=$&b > /dev/null
  let a = t0 + 50n
  let b = t0 + 59n
  unlet dn_avg
  meas tran dn_avg avg i(vc1) from=$&a to=$&b > /dev/null
  let a = t0 + 36n
  let b = t0 + 56n
  unlet q_main q_out
  meas tran q_main integ i(vlk1) from=$&a to=$&b > /dev/null
  meas tran q_out integ i(vlko) from=$&a to=$&b > /dev/null
  let qlock[k] = (q_main + q_out) / 4
  let iup[k] = (up_avg - off_avg) * 1e6
  let idn[k] = (off_avg - dn_avg) * 1e6
  let ioff[k] = abs(off_avg) * 1e9
  let level = t0 + 50n
  meas tran vlevel find v(vctrl) at=$&level > /dev/null
  let idle_ua = off_avg * 1e6
  let qlock_fc = qlock[k] * 1e15
  let iup_ua = iup[k]
  let idn_ua = idn[k]
  echo "level $&vlevel iup_ua $&iup_ua idn_ua $&idn_ua idle_ua $&idle_ua qlock_fc $&qlock_fc"
  let k = k + 1
end
meas tran supply_avg avg i(vddo) from=130n to=139n > /dev/null

let iup_min_ua = vecmin(iup)
let iup_max_ua = vecmax(iup)
let idn_min_ua = vecmin(idn)
let idn_max_ua = vecmax(idn)
let mismatch_pct = vecmax(abs(iup - idn) / ((iup + idn) / 2)) * 100
let idle_out_na = vecmax(ioff)

* Net charge over the window, as a phase offset at the mean pump current.
let offset_ps = qlock / ((iup + idn) / 2 * 1e-6) * 1e12
let offset_ps_max = vecmax(abs(offset_ps))
let offset_ps_bottom = offset_ps[0]
let offset_ps_top = offset_ps[4]
let idle_supply_ua = -supply_avg * 1e6

* ---------------------------------------------------------------- preset time
let target = v(vdd)[0] - 0.01
let half = v(vdd)[0] / 2
meas tran t_edge when v(preset)=$&half rise=1 > /dev/null
meas tran t_c1 when v(xpre.c1)=$&target rise=1 > /dev/null
meas tran t_out when v(vctrlp)=$&target rise=1 > /dev/null
let preset_ns = (max(t_c1, t_out) - t_edge) * 1e9

* ---------------------------------------------------------------- ladder from the small-signal run
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let admittance = 1 / v(vctrla)
let total_c = imag(admittance) / omega
let pole_tau = -real(admittance) / (omega * omega * total_c)
let zero_tau = imag(v(xac.c1) / v(vctrla)) / omega
let c1_f = total_c * pole_tau / zero_tau
let c2_f = total_c - c1_f
let r_ohm = zero_tau / c2_f
let filter_c1_pf = real(c1_f) * 1e12
let filter_c2_pf = real(c2_f) * 1e12
let filter_r_kohm = real(r_ohm) * 1e-3
echo "filter_c1_pf = $&filter_c1_pf"
echo "filter_c2_pf = $&filter_c2_pf"
echo "filter_r_kohm = $&filter_r_kohm"
setplot tran1

* ---------------------------------------------------------------- figures
echo "iup_min_ua = $&iup_min_ua"
echo "iup_max_ua = $&iup_max_ua"
echo "idn_min_ua = $&idn_min_ua"
echo "idn_max_ua = $&idn_max_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "idle_out_na = $&idle_out_na"
echo "idle_supply_ua = $&idle_supply_ua"
echo "preset_ns = $&preset_ns"
echo "offset_ps_bottom = $&offset_ps_bottom"
echo "offset_ps_top = $&offset_ps_top"
echo "offset_ps_max = $&offset_ps_max"
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
