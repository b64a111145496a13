# ============================================================================
# timing.tcl: routed modulator's slack at one corner
# ============================================================================

set corner $::env(TIMING_CORNER)
set key    [string toupper $corner]

# ---------------------------------------------------------------- design
read_db $::env(RESULTS_DIR)/6_final.odb
foreach lib $::env(${key}_LIB_FILES) {
  read_liberty $lib
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- parasitics
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(${key}_RC_RULES)
set spef $::env(RESULTS_DIR)/6_final_$corner.spef
write_spef $spef
read_spef $spef

# A driver left without loads (the tree's dummy load, the tie cell's spare
# output) has no parasitics and is not counted.
with_output_to_variable annotation {
  report_parasitic_annotation -report_unannotated
}
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {$pin ne ""} {
    set net [get_nets -quiet -of_objects $pin]
    if {$net eq "" || $net eq "NULL"} {
      continue
    }
  }
  error "no parasitics on the net of $name"
}

# ---------------------------------------------------------------- constraints
if {![check_setup -verbose]} {
  error "check_setup is not clean"
}

# ---------------------------------------------------------------- reports
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout}
report_checks -to [get_ports sel] -path_delay max -fields {slew cap fanout}

set sel_path [find_timing_paths -to [get_ports sel] -path_delay max]
if {[llength $sel_path] != 1} {
  error "no timed path to sel"
}

puts "result: corner $corner"
puts "result: select_register [get_property [get_cells select_register] ref_name]"
puts "result: sel_slack [get_property $sel_path slack]"
puts "result: setup_slack [worst_slack -max]"
puts "result: hold_slack [worst_slack -min]"
puts "result: antenna_nets [check_antennas]"
