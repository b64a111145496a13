* vcdl_block: VCDL stage delay against VCTRL, lock window
* ============================================================================
* vcdl_block.sp: stage delay of the loaded VCDL against VCTRL
* ============================================================================

Vdd  vdd 0 {vdd}
Vc   vctrl 0 0.9

* reference, 50 ohm source with 50 ps edges
Vref refs 0 pwl(0 0 1n 0 1.05n {vdd} 200n {vdd} 200.05n 0)
Rref refs ref 50

Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vdd 0 tapmux
Cp10b p10b 0 5f

.control
set num_threads=1
save v(p1) v(p2) v(p5) v(vdd)

* supply of this corner, kept as variables across plots
op
let vhalf = v(vdd)/2
let vtop = v(vdd) - 0.5
set vh = $&vhalf
set vt = $&vtop

* bottom of the window: one stage, single edge, long window
alter vc dc = 0.5
tran 20p 190n
meas tran tb1 when v(p1)=$vh rise=1
meas tran tb2 when v(p2)=$vh rise=1
let tdb = (tb2 - tb1)*1e12
echo "td_bottom_ps = $&tdb"

* inside the window: four stages, both edges
foreach vset 0.6 0.7 0.8 0.9 1.0 1.1 1.3 $vt
  alter vc dc = $vset
  tran 5p 220n
  meas tran tr1 when v(p1)=$vh rise=1
  meas tran tr5 when v(p5)=$vh rise=1
  meas tran tf1 when v(p1)=$vh fall=1
  meas tran tf5 when v(p5)=$vh fall=1
  let tdr = (tr5 - tr1)/4*1e12
  let tdf = (tf5 - tf1)/4*1e12
  let td = (tdr + tdf)/2
  echo vctrl $vset td_rise $&tdr td_fall $&tdf
end
echo "td_top_ps = $&td"
.endc
.end
