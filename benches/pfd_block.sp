Phase-frequency detector block testbench
* ============================================================================
* pfd_block.sp: PFD pulse widths, offset and gain
* ============================================================================

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vss   vss   0 0

* ---------------------------------------------------------------- stimulus
* skew is the time by which FB is ahead of RREF (negative: RREF is ahead).
.param skew = 0
.param period = 5n
vref  ref_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n {period})
rref  ref_src rref 50
vfb   fb_src  0 pulse(0 {vdd} {1n + period - skew} 50p 50p 2.45n {period})
rfb   fb_src  fb 50
ven   en_src  0 pwl(0 0 13.7n 0 13.75n {vdd})
ren   en_src  en 50

* ---------------------------------------------------------------- taps
* Taps 1 to 9 of a line with stage delay tap_delay, launched with RREF. At
* period / 9.5 they show one transition on each RREF edge, at twice that five.
.param tap_delay = {period / 9.5}
vp1 p1_src 0 pulse(0 {vdd} {1n + 1 * tap_delay} 50p 50p 2.45n {period})
vp2 p2_src 0 pulse(0 {vdd} {1n + 2 * tap_delay} 50p 50p 2.45n {period})
vp3 p3_src 0 pulse(0 {vdd} {1n + 3 * tap_delay} 50p 50p 2.45n {period})
vp4 p4_src 0 pulse(0 {vdd} {1n + 4 * tap_delay} 50p 50p 2.45n {period})
vp5 p5_src 0 pulse(0 {vdd} {1n + 5 * tap_delay} 50p 50p 2.45n {period})
vp6 p6_src 0 pulse(0 {vdd} {1n + 6 * tap_delay} 50p 50p 2.45n {period})
vp7 p7_src 0 pulse(0 {vdd} {1n + 7 * tap_delay} 50p 50p 2.45n {period})
vp8 p8_src 0 pulse(0 {vdd} {1n + 8 * tap_delay} 50p 50p 2.45n {period})
vp9 p9_src 0 pulse(0 {vdd} {1n + 9 * tap_delay} 50p 50p 2.45n {period})
rp1 p1_src p1 50
rp2 p2_src p2 50
rp3 p3_src p3 50
rp4 p4_src p4 50
rp5 p5_src p5 50
rp6 p6_src p6 50
rp7 p7_src p7 50
rp8 p8_src p8 50
rp9 p9_src p9 50

* ---------------------------------------------------------------- circuit
xpfd  rref fb en p9 p8 p7 p6 p5 p4 p3 p2 p1 up upb dn dnb preset rstn vdd vss pfd
xcp   up upb dn dnb preset vctrl vdd vss cp
xrst  rstn vss vss vdd vdd rstn_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vdd) v(rref) v(up) v(upb) v(dn) v(preset)

* ---------------------------------------------------------------- pulse widths
* One cycle is read at 36 ns, three cycles after the release. The UP pulse
* is read on UPB, the signal that gates the UP current, because UP itself
* only drives the dummy switch and sees a different load.
let skews = vector(5)
let skews[0] = 0
let skews[1] = 100e-12
let skews[2] = -100e-12
let skews[3] = 10e-12
let skews[4] = -10e-12
let width_up = vector(5)
let width_dn = vector(5)
let overlap = vector(5)
let k = 0
while k lt 5
  let value = skews[k]
  alterparam skew = $&value
  reset
  tran 5p 40n 0 20p
  let half = v(vdd)[0] / 2
  unlet up_rise up_fall dn_rise dn_fall
  meas tran up_rise when v(upb)=$&half fall=1 td=33n > /dev/null
  meas tran up_fall when v(upb)=$&half rise=1 td=33n > /dev/null
  meas tran dn_rise when v(dn)=$&half rise=1 td=33n > /dev/null
  meas tran dn_fall when v(dn)=$&half fall=1 td=33n > /dev/null
  let width_up[k] = (up_fall - up_rise) * 1e12
  let width_dn[k] = (dn_fall - dn_rise) * 1e12
  let overlap[k] = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
  destroy all
  let k = k + 1
end

let reset_ps = overlap[0]
let dn_ps_for_100ps = width_dn[1] - width_up[1]
let up_ps_for_100ps = width_up[2] - width_dn[2]
let offset_ps = width_dn[0] - width_up[0]

* The 10 ps check is taken against the in-phase net pulse, so it tests the
* gain near zero and leaves the static offset to its own figure.
let net_fb_10 = width_dn[3] - width_up[3] - offset_ps
let net_ref_10 = width_up[4] - width_dn[4] + offset_ps
let gain_ok_10ps = (abs(net_fb_10 - 10) le 3) * (abs(net_ref_10 - 10) le 3)

* ---------------------------------------------------------------- figures
echo "reset_ps = $&reset_ps"
echo "offset_ps = $&offset_ps"
echo "dn_ps_for_100ps = $&dn_ps_for_100ps"
echo "up_ps_for_100ps = $&up_ps_for_100ps"
echo "net_fb_10_ps = $&net_fb_10"
echo "net_ref_10_ps = $&net_ref_10"
echo "gain_ok_10ps = $&gain_ok_10ps"
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
