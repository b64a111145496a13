# ============================================================================
# pins.tcl: clock and SEL pins side by side on the bottom edge
# ============================================================================

# The select register sits in the bottom row with CLK over the clock pin and
# Q over the SEL pin, so that both of its port nets stay a few microns long. The gap between the taps at
# x = 19.32 and 33.12 holds the root buffer and the register.
place_pin -pin_name clk -layer met2 -location {23.23 0} -pin_size {0.14 0.48} -force_to_die_boundary
place_pin -pin_name sel -layer met2 -location {30.13 0} -pin_size {0.14 0.48} -force_to_die_boundary
