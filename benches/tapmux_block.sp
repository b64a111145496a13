* tapmux_block: selector delays for each selected tap and the reference path
* ============================================================================
* tapmux_block.sp: FB and RREF delays per tap on the real line
* ============================================================================

* ---------------------------------------------------------------- supplies and control
Vdd  vdd   0 {vdd}
Vc   vctrl 0 {vdd - 0.5}
Ven  en    0 0

* ---------------------------------------------------------------- reference
Vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
Rref refs ref 50

* ---------------------------------------------------------------- select
.param select = 0
Vsel sels 0 {select * vdd}
Rsel sels sel 50

* ---------------------------------------------------------------- line, selector and their loads
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux  p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb sel fb rref vdd 0 tapmux
Xpfd  rref fb en p9 p8 p7 p6 p5 p4 p3 p2 p1 up upb dn dnb preset rstn vdd 0 pfd
Xclk  p10b 0 0 vdd vdd p10b_buf sky130_fd_sc_hd__buf_1
Cw_p9  p9  0 4f
Cw_p10 p10 0 4f
Cw_refb refb 0 4f
Cw_fb  fb  0 5f
Cw_rref rref 0 5f

.control
set num_threads=1
save v(vdd) v(refb) v(rref) v(p9) v(p10) v(fb)

* ---------------------------------------------------------------- tap 9 selected
* Edges are read on the third cycle, once the line has settled.
alterparam select = 0
reset
tran 5p 24n 0 20p
let vh = v(vdd)[0] / 2
meas tran t_refb when v(refb)=vh rise=3 > /dev/null
meas tran t_rref when v(rref)=vh rise=1 from=t_refb > /dev/null
meas tran f_refb when v(refb)=vh fall=3 > /dev/null
meas tran f_rref when v(rref)=vh fall=1 from=f_refb > /dev/null
meas tran t_tap when v(p9)=vh rise=3 > /dev/null
meas tran t_fb when v(fb)=vh rise=1 from=t_tap > /dev/null
meas tran f_tap when v(p9)=vh fall=3 > /dev/null
meas tran f_fb when v(fb)=vh fall=1 from=f_tap > /dev/null
let fb_rise_tap9_ps = (t_fb - t_tap) * 1e12
let fb_fall_tap9_ps = (f_fb - f_tap) * 1e12
let rref_rise_ps = (t_rref - t_refb) * 1e12
let rref_fall_ps = (f_rref - f_refb) * 1e12
set rise9 = $&fb_rise_tap9_ps
set fall9 = $&fb_fall_tap9_ps
set rref_rise = $&rref_rise_ps
set rref_fall = $&rref_fall_ps

* ---------------------------------------------------------------- tap 10 selected
alterparam select = 1
reset
tran 5p 24n 0 20p
let vh = v(vdd)[0] / 2
meas tran t_tap when v(p10)=vh rise=3 > /dev/null
meas tran t_fb when v(fb)=vh rise=1 from=t_tap > /dev/null
meas tran f_tap when v(p10)=vh fall=3 > /dev/null
meas tran f_fb when v(fb)=vh fall=1 from=f_tap > /dev/null
let fb_rise_tap10_ps = (t_fb - t_tap) * 1e12
let fb_fall_tap10_ps = (f_fb - f_tap) * 1e12

* ---------------------------------------------------------------- figures
* The PFD acts on rising edges, so the rising-edge differences set the offset.
let fb_rise_tap9_ps = $rise9
let fb_fall_tap9_ps = $fall9
let rref_rise_ps = $rref_rise
let rref_fall_ps = $rref_fall
let tap9_minus_ref_ps = fb_rise_tap9_ps - rref_rise_ps
let tap10_minus_ref_ps = fb_rise_tap10_ps - rref_rise_ps
echo "fb_rise_tap9_ps = $&fb_rise_tap9_ps"
echo "fb_rise_tap10_ps = $&fb_rise_tap10_ps"
echo "fb_fall_tap9_ps = $&fb_fall_tap9_ps"
echo "fb_fall_tap10_ps = $&fb_fall_tap10_ps"
echo "rref_rise_ps = $&rref_rise_ps"
echo "rref_fall_ps = $&rref_fall_ps"
echo "tap9_minus_ref_ps = $&tap9_minus_ref_ps"
echo "tap10_minus_ref_ps = $&tap10_minus_ref_ps"
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
