* vernier_step: step of the drawn lanes at the locked stage delay
* ============================================================================
* vernier_step.sp: drawn lanes on the bias of the locked stage delay
* ============================================================================

* The vernier comes from the sign-off configuration (extracted layout). The
* delay line, tap selector and lane bias stay schematic.
.include $ROOT/benches/word.inc
.include $ROOT/build/xschem/vcdl.spice
.include $ROOT/build/xschem/tapmux.spice
.include $ROOT/build/xschem/lanebias.spice
.include $ROOT/benches/held_lanes.inc

* ---------------------------------------------------------------- supply
Vdd vdd 0 {vdd}

.option reltol=3e-4
.include $ROOT/benches/vctrl_search.inc

* ---------------------------------------------------------------- locked run
* The lanes' rails settle to their data's level in about 100 ns, and the
* step is read from 100 to 130 ns. t_D is measured again on the second and
* third reference edges, before the data starts.
.control
save v(vdd) v(p1) v(p5) v(outf) v(outz)
tran 20p 130n 0 20p
meas tran c1 when v(p1)=$vh cross=3
meas tran c5 when v(p5)=$vh cross=3
meas tran d1 when v(p1)=$vh cross=4
meas tran d5 when v(p5)=$vh cross=4
let td_ps = ((c5 - c1) + (d5 - d1))/8*1e12
print td_ps

let dout_ip = v(outf)
let dout_ref = v(outz)
let vdd_ip = v(vdd)
set filetype=binary
write vernier_step.raw dout_ip dout_ref vdd_ip
shell python3 $ROOT/deskew/cputime.py here
.endc
.end
