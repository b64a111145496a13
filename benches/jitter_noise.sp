* jitter_noise: noise of the lane rails and of one stage at its crossing
* ============================================================================
* jitter_noise.sp: rail and stage noise spectra at the locked bias
* ============================================================================

* benches/jitter.py places the models, the cells and the parameters after the
* title: vctrl, vbn, vbp and threshold, the cell input levels in_rise and
* in_fall, and the line delay per volt on each rail for rising and falling
* data (rise_n, rise_p, fall_n, fall_p, in ns/V).

* KLU does not run .noise. The 1e12 ohm shunt on every node lets the
* operating point converge.
.option sparse rshunt=1e12

* ---------------------------------------------------------------- supply
Vdd vdd 0 {vdd}

* ---------------------------------------------------------------- locked bias chain
* The loop holds VCTRL only below its bandwidth, so the control voltage is
* set through a noiseless 1 Mohm, which is open in the band.
Vset vset  0 dc {vctrl} ac 1
Rset vset  vctrl 1meg noisy=0
Vref ref   0 0
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl

* The pump is idle between its reset pulses, so its output switches are off.
Vup  up     0 0
Vupb upb    0 {vdd}
Vdn  dn     0 0
Vdnb dnb    0 {vdd}
Vpre preset 0 0
Xcp up upb dn dnb preset vctrl vdd 0 cp

* Wire loads as in the DLL and the macro.
Cw_vctl vctrl 0 10f
Cw_vbn  vbn   0 40f
Cw_vbp  vbp   0 40f

* ---------------------------------------------------------------- lane at code 15
Vdin din 0 0
Xlane din dout vdd vdd vdd vdd vbn vbp vdd 0 lane

* ---------------------------------------------------------------- line delay from the filtered rails
* Each output is the line's delay shift in ns, summed from both rails so that
* their correlated noise adds as it does in the line.
Erise_n rise_n 0      xlane.vbnf 0 {rise_n}
Erise_p delay_rise rise_n xlane.vbpf 0 {rise_p}
Efall_n fall_n 0      xlane.vbnf 0 {fall_n}
Efall_p delay_fall fall_n xlane.vbpf 0 {fall_p}

* ---------------------------------------------------------------- one stage at its crossing
* Output held at the next gate's threshold, input at its level at that
* moment, rails quiet. The hold source carries the current that charges the
* node, and H turns it into a voltage for .noise.
Vcbn cbn 0 {vbn}
Vcbp cbp 0 {vbp}

Vinr inr 0 dc {in_rise} ac 1
Xcr  inr yr tapr vdd 0 cbn cbp vdd 0 dcell
Cw_tapr tapr 0 1f
Vyr  yr 0 {threshold}
Hir  ir 0 Vyr 1

Vinf inf 0 dc {in_fall} ac 1
Xcf  inf yf tapf vdd 0 cbn cbp vdd 0 dcell
Cw_tapf tapf 0 1f
Vyf  yf 0 {threshold}
Hif  if 0 Vyf 1

.control
op
print i(vyr) i(vyf) v(vctrl) v(xlane.vbnf) v(xlane.vbpf)

* ---------------------------------------------------------------- rails, 10 to 100 MHz
noise v(delay_rise) vset dec 20 10meg 100meg 1
print all > bias_summary.txt
setplot previous
wrdata bias_rise.txt onoise_spectrum
noise v(delay_fall) vset dec 20 10meg 100meg
setplot previous
wrdata bias_fall.txt onoise_spectrum

* ---------------------------------------------------------------- stage, 10 MHz to 1 THz
noise v(ir) vinr dec 10 10meg 1t
setplot previous
wrdata cell_rise.txt onoise_spectrum
noise v(if) vinf dec 10 10meg 1t
setplot previous
wrdata cell_fall.txt onoise_spectrum
.endc
.end
