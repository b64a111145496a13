# ============================================================================
# dsm_select.sdc: modulator clock, ports and derates
# ============================================================================

set period 5.0

# ---------------------------------------------------------------- clock
create_clock -name clk -period $period [get_ports clk]

# ---------------------------------------------------------------- ports
# Inputs enter through buf_1 as in the modulator's transistor netlist. SEL
# carries the selector's gates and about 8 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.015 [get_ports sel]

# word is static in use, so its delays are only a budget
set_input_delay -clock clk -max 1.0 [get_ports word*]
set_input_delay -clock clk -min 0.0 [get_ports word*]

# SEL must change while taps 9 and 10 are both high, so clock to SEL is held
# to 1.0 ns from the clock port, clock tree included.
set_output_delay -clock clk -max [expr {$period - 1.0}] [get_ports sel]
set_output_delay -clock clk -min 0.0 [get_ports sel]

# rst_n is asserted and released asynchronously and reaches only the reset
# synchroniser. Its recovery is bounded by one period and its removal is not timed.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05
