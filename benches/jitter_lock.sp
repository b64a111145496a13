* jitter_lock: VCDL tap spacing at one trial control voltage
* ============================================================================
* jitter_lock.sp: VCDL tap spacing at a trial control voltage
* ============================================================================

* benches/jitter.py places the models, the cells and .param vctrl after the
* title, and repeats this run until the stage delay is the locked one.

* A 1e12 ohm shunt on every node lets the operating point converge. Without
* it the VCDL's falls back to a transient one, or fails under KLU.
.option rshunt=1e12

* ---------------------------------------------------------------- supply and control
Vdd vdd   0 {vdd}
Vc  vctrl 0 {vctrl}

* ---------------------------------------------------------------- reference
* One rising edge through 50 ohm with 50 ps edges. The run ends before it falls.
Vref refs 0 pulse(0 {vdd} 100p 50p 50p 10n 20n)
Rref refs ref 50

* ---------------------------------------------------------------- delay line and its tap load
Xvcdl ref vctrl refb p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p10b vbn vbp vdd 0 vcdl
Xmux  p12 p11 p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 refb 0 fb rref vdd 0 tapmux

* Tap and bias wire loads as in the DLL and the macro.
Cw_p1  p1   0 4f
Cw_p2  p2   0 4f
Cw_p3  p3   0 4f
Cw_p4  p4   0 4f
Cw_p5  p5   0 4f
Cw_p6  p6   0 4f
Cw_p7  p7   0 4f
Cw_p8  p8   0 4f
Cw_p9  p9   0 4f
Cw_p10 p10  0 4f
Cw_p11 p11  0 4f
Cw_p12 p12  0 4f
Cw_fb  fb   0 5f
Cw_rrf rref 0 5f
Cw_vbn vbn  0 40f
Cw_vbp vbp  0 40f

.control
save v(p1) v(p5) v(vbn) v(vbp)
op
print v(vbn) v(vbp)
tran 20p 5.5n
write lock.raw v(p1) v(p5)
.endc
.end
