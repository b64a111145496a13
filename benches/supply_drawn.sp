* supply_drawn: supply shift of the drawn lanes at the locked stage delay
* ============================================================================
* supply_drawn.sp: drawn lanes under the supply square wave, held bias
* ============================================================================

* The vernier_step bench with the specification's square wave on the one
* supply of every block. The loop moves VCTRL by about a millivolt under the
* ripple, so a held VCTRL stands for the locked loop.
.include $ROOT/benches/word.inc
.include $ROOT/build/xschem/vcdl.spice
.include $ROOT/build/xschem/tapmux.spice
.include $ROOT/build/xschem/lanebias.spice
.include $ROOT/benches/held_lanes.inc

* ---------------------------------------------------------------- supply
* 50 mV, 50 MHz square wave with 200 ps edges from t_ripple. The 200 ns of
* ripple hold 37 edges of each direction, whose exits fall at every phase of
* the ripple about 0.54 ns apart, because the 185 MHz data is unrelated to it.
* One edge's shift changes by several picoseconds within that spacing, so the
* row runs t_ripple at four starts a quarter of it apart (benches/drawn.toml).
.param t_ripple = 130n
Vdd  vdd sqa {vdd}
Vsq1 sqa sqb pulse(0 0.025 {t_ripple} 200p 200p 9.8n 20n)
Vsq2 sqb 0   pulse(0 -0.025 {t_ripple + 10n} 200p 200p 9.8n 20n)

.option reltol=3e-4
.include $ROOT/benches/vctrl_search.inc

* ---------------------------------------------------------------- locked run
.control
save v(vdd) v(outf) v(outz)
tran 20p 330n 0 20p
let dout_ip = v(outf)
let dout_ref = v(outz)
let vdd_ip = v(vdd)
set filetype=binary
write supply_drawn.raw dout_ip dout_ref vdd_ip
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
