Phase-frequency detector start-up testbench
* ============================================================================
* pfd_start.sp: PFD release, harmonic block and edge skip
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

* ---------------------------------------------------------------- release
* FB skews by 1 ns, as at start-up when VCTRL is preset to VDD.
alterparam skew = 1n
reset
tran 2p 40n 0 5p
let half = v(vdd)[0] / 2
unlet t_release t_up t_dn
meas tran t_release when v(preset)=$&half fall=1 > /dev/null
meas tran t_up when v(up)=$&half rise=1 > /dev/null
meas tran t_dn when v(dn)=$&half rise=1 > /dev/null
let t_edge = 0
let edge = 1
while edge lt 9
  unlet t_rise
  meas tran t_rise when v(rref)=$&half rise=$&edge > /dev/null
  if t_rise lt t_release
    let t_edge = t_rise
  end
  let edge = edge + 1
end
let release_after_ref_ps = (t_release - t_edge) * 1e12
let first_is_dn = t_dn lt t_up
echo "release_after_ref_ps = $&release_after_ref_ps"
echo "first_is_dn = $&first_is_dn"

* ---------------------------------------------------------------- harmonic block
* Taps at twice the fundamental stage delay, FB in phase: the PFD alone would
* hold this harmonic, so UP must stay on and DN off once the samples are in.
alterparam skew = 0
alterparam tap_delay = 1.0526316n
reset
tran 5p 40n 0 10p
let half = v(vdd)[0] / 2
meas tran up_mean avg v(up) from=25n to=40n > /dev/null
meas tran dn_mean avg v(dn) from=25n to=40n > /dev/null
let harmonic_up_share = up_mean / v(vdd)[0]
let harmonic_dn_share = dn_mean / v(vdd)[0]
echo "harmonic_up_share = $&harmonic_up_share"
echo "harmonic_dn_share = $&harmonic_dn_share"

* The same with taps at the fundamental: no forcing, so the in-phase UP share is
* the reset pulse alone.
alterparam tap_delay = 0.5263158n
reset
tran 5p 40n 0 10p
meas tran up_mean_f avg v(up) from=25n to=40n > /dev/null
let fundamental_up_share = up_mean_f / v(vdd)[0]
echo "fundamental_up_share = $&fundamental_up_share"

* Taps at 1.1 times the fundamental: P9 is sampled just after its edge, two
* transitions show, and nothing may be forced.
alterparam tap_delay = 0.5789474n
reset
tran 5p 40n 0 10p
meas tran up_mean_n avg v(up) from=25n to=40n > /dev/null
let near_up_share = up_mean_n / v(vdd)[0]
echo "near_up_share = $&near_up_share"

* ---------------------------------------------------------------- edge skip
* Taps at half the fundamental stage delay and FB half a period after RREF, so
* FB leads as much as it lags. Once the skip has passed one RREF edge, each FB
* edge must pair with the next RREF edge, and DN must carry the long pulses.
alterparam tap_delay = 0.2631579n
alterparam skew = 2.5n
reset
tran 5p 40n 0 10p
meas tran up_mean_s avg v(up) from=25n to=40n > /dev/null
meas tran dn_mean_s avg v(dn) from=25n to=40n > /dev/null
let short_up_share = up_mean_s / v(vdd)[0]
let short_dn_share = dn_mean_s / v(vdd)[0]
echo "short_up_share = $&short_up_share"
echo "short_dn_share = $&short_dn_share"

shell python3 $ROOT/deskew/cputime.py here
.endc
.end
