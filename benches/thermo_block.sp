* thermo block bench: every code against every output
* ============================================================================
* thermo_block.sp: thermometer decoder truth table at the corner
* ============================================================================

* ---------------------------------------------------------------- supply
vsupply vdd 0 {vdd}

* ---------------------------------------------------------------- code count
* CODE counts 0 to 15, one value every 5 ns, from 50 ohm sources.
vcode0 code0_src 0 pulse(0 {vdd} 5n  50p 50p 4.95n  10n)
vcode1 code1_src 0 pulse(0 {vdd} 10n 50p 50p 9.95n  20n)
vcode2 code2_src 0 pulse(0 {vdd} 20n 50p 50p 19.95n 40n)
vcode3 code3_src 0 pulse(0 {vdd} 40n 50p 50p 39.95n 80n)
rcode0 code0_src code0 50
rcode1 code1_src code1 50
rcode2 code2_src code2 50
rcode3 code3_src code3 50

* ---------------------------------------------------------------- decoder
xthermo code0 code1 code2 code3 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdd 0 thermo

* ---------------------------------------------------------------- output loads
* Each output drives about 10 fF: an inv_4 input and an estimated 1 fF wire load.
xload1  t1  0 0 vdd vdd load1  sky130_fd_sc_hd__inv_4
cwire1  t1  0 1f
xload2  t2  0 0 vdd vdd load2  sky130_fd_sc_hd__inv_4
cwire2  t2  0 1f
xload3  t3  0 0 vdd vdd load3  sky130_fd_sc_hd__inv_4
cwire3  t3  0 1f
xload4  t4  0 0 vdd vdd load4  sky130_fd_sc_hd__inv_4
cwire4  t4  0 1f
xload5  t5  0 0 vdd vdd load5  sky130_fd_sc_hd__inv_4
cwire5  t5  0 1f
xload6  t6  0 0 vdd vdd load6  sky130_fd_sc_hd__inv_4
cwire6  t6  0 1f
xload7  t7  0 0 vdd vdd load7  sky130_fd_sc_hd__inv_4
cwire7  t7  0 1f
xload8  t8  0 0 vdd vdd load8  sky130_fd_sc_hd__inv_4
cwire8  t8  0 1f
xload9  t9  0 0 vdd vdd load9  sky130_fd_sc_hd__inv_4
cwire9  t9  0 1f
xload10 t10 0 0 vdd vdd load10 sky130_fd_sc_hd__inv_4
cwire10 t10 0 1f
xload11 t11 0 0 vdd vdd load11 sky130_fd_sc_hd__inv_4
cwire11 t11 0 1f
xload12 t12 0 0 vdd vdd load12 sky130_fd_sc_hd__inv_4
cwire12 t12 0 1f
xload13 t13 0 0 vdd vdd load13 sky130_fd_sc_hd__inv_4
cwire13 t13 0 1f
xload14 t14 0 0 vdd vdd load14 sky130_fd_sc_hd__inv_4
cwire14 t14 0 1f
xload15 t15 0 0 vdd vdd load15 sky130_fd_sc_hd__inv_4
cwire15 t15 0 1f

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
save vdd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
tran 10p 80n

* Only the figures are printed, so intermediate measures go to /dev/null.
* An output counts as right only at a valid level, below 20% or above 80% of VDD.
let supply = v(vdd)[0]
let errors = 0
let code = 0
while code < 16
  let sample_time = (code + 1)*5n - 0.1n
  foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran level find v(t$tap) at=$&sample_time > /dev/null
    let expected = code ge $tap
    if expected
      if level lt 0.8*supply
        let errors = errors + 1
      end
    else
      if level gt 0.2*supply
        let errors = errors + 1
      end
    end
  end
  let code = code + 1
end
print errors
shell python3 $ROOT/deskew/cputime.py here
.endc

.end
