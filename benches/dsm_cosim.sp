* dsm_cosim block bench: modulator RTL and its kit select flip-flop
* ============================================================================
* dsm_cosim.sp: co-simulated modulator, duty and clock-to-select
* ============================================================================

.include "$ROOT/spice/dsm.spice"

.param word = 128

* ---------------------------------------------------------------- supply
vsupply vdd 0 {vdd}

* ---------------------------------------------------------------- clock and reset
vclock  clock_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclock  clock_src clk 50
vreset  reset_src 0 pwl(0 0 20n 0 20.05n {vdd})
rreset  reset_src rstn 50

* ---------------------------------------------------------------- word
vword0 word0_src 0 {vdd*(floor(word/1)   - 2*floor(word/2))}
vword1 word1_src 0 {vdd*(floor(word/2)   - 2*floor(word/4))}
vword2 word2_src 0 {vdd*(floor(word/4)   - 2*floor(word/8))}
vword3 word3_src 0 {vdd*(floor(word/8)   - 2*floor(word/16))}
vword4 word4_src 0 {vdd*(floor(word/16)  - 2*floor(word/32))}
vword5 word5_src 0 {vdd*(floor(word/32)  - 2*floor(word/64))}
vword6 word6_src 0 {vdd*(floor(word/64)  - 2*floor(word/128))}
vword7 word7_src 0 {vdd*(floor(word/128) - 2*floor(word/256))}
rword0 word0_src word0 50
rword1 word1_src word1 50
rword2 word2_src word2 50
rword3 word3_src word3 50
rword4 word4_src word4 50
rword5 word5_src word5 50
rword6 word6_src word6 50
rword7 word7_src word7 50

* ---------------------------------------------------------------- modulator and load
xdsm clk rstn word0 word1 word2 word3 word4 word5 word6 word7 sel vdd 0 dsm_cosim
xload sel 0 0 vdd vdd sel_b sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- analysis
.control
set num_threads=1
save vdd clk rstn sel xdsm.next_buf
tran 5p 210n

let vh = v(vdd)[0]/2

* Only the figures are printed, so intermediate measures go to /dev/null.

* select held low in reset
* The flip-flop has no reset of its own and powers up in either state, so the
* check starts after the first clock edge has loaded the held-low next state.
meas tran sel_reset_max max v(sel) from=5n to=20n > /dev/null
let sel_high_in_reset = sel_reset_max gt 0.1*v(vdd)[0]
print sel_high_in_reset

* share of ones over 32 cycles
* Each cycle is sampled 4 ns after its clock edge, once SEL has settled.
let ones_count = 0
let cycle = 0
while cycle < 32
  let sample_time = 46.5n + cycle*5n
  meas tran sel_sample find v(sel) at=$&sample_time > /dev/null
  if sel_sample gt vh
    let ones_count = ones_count + 1
  end
  let cycle = cycle + 1
end
let ones = ones_count/32
print ones

* clock to select, rising and falling
meas tran sel_rise when v(sel)=vh rise=1 from=30n > /dev/null
meas tran sel_fall when v(sel)=vh fall=1 from=30n > /dev/null
let rise_window = sel_rise - 4.5n
let fall_window = sel_fall - 4.5n
meas tran clk_before_rise when v(clk)=vh rise=1 from=$&rise_window > /dev/null
meas tran clk_before_fall when v(clk)=vh rise=1 from=$&fall_window > /dev/null
let clk_to_sel_ns = 1e9*max(sel_rise - clk_before_rise, sel_fall - clk_before_fall)
print clk_to_sel_ns

* clock to the flip-flop's D, which must clear its hold time
meas tran next_rise when v(xdsm.next_buf)=vh rise=1 from=30n > /dev/null
let next_window = next_rise - 4.5n
meas tran clk_before_next when v(clk)=vh rise=1 from=$&next_window > /dev/null
let clk_to_next_ns = 1e9*(next_rise - clk_before_next)
print clk_to_next_ns

* margin to the select window of 2.5 ns - t_D at its shortest
let window_margin_ns = 1.94 - clk_to_sel_ns
print window_margin_ns
shell python3 $ROOT/deskew/cputime.py here
.endc

.end
