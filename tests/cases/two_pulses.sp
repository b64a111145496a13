two pulse sources with a known relative delay
* ============================================================================
* two_pulses.sp: reference and delayed lane for raw file tests
* ============================================================================
* The IP lane rises 150 ps and falls 126 ps after the reference lane.

vsupply vdd 0 dc 1.8
vref    ref 0 pulse(0 1.8 1n    50p 50p 2.45n  5n)
vip     ip  0 pulse(0 1.8 1.15n 50p 50p 2.426n 5n)
rsupply vdd 0 1k
rref    ref 0 1k
rip     ip  0 1k

.control
set num_threads=1
tran 10p 60n 0 10p
let dout_ref = v(ref)
let dout_ip  = v(ip)
let vdd_ip   = v(vdd)
set filetype=binary
write two_pulses_binary.raw time dout_ip dout_ref vdd_ip
set filetype=ascii
write two_pulses_ascii.raw time dout_ip dout_ref vdd_ip
.endc
.end
