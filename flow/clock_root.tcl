# ============================================================================
# clock_root.tcl: select register on the clock port, the rest behind one buffer
# ============================================================================

source [file join [file dirname [info script]] tie_padding.tcl]

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]

# ---------------------------------------------------------------- bottom row
set core [$block getCoreArea]
set row  ""
foreach candidate [$block getRows] {
  if {[[$candidate getBBox] yMin] == [$core yMin]} {
    set row $candidate
  }
}
if {$row eq ""} {
  error "no placement row at the bottom of the core"
}
set row_box [$row getBBox]
set site    [[$row getSite] getWidth]

proc on_site {x} {
  upvar row_box row_box site site
  set origin [$row_box xMin]
  return [expr {$origin + round(double($x - $origin) / $site) * $site}]
}

# ---------------------------------------------------------------- positions
# The register's CLK pin lies over the clock pin and its Q pin over the SEL
# pin. The root buffer abuts it on the left, mirrored, so that its input is
# next to CLK. Every femtofarad on the clock port costs about 30 ps of clock
# to Q at the slow corner.
set root_cell sky130_fd_sc_hd__clkbuf_4
if {[$row getOrient] ne "R0"} {
  error "bottom row has orientation [$row getOrient], not R0"
}
set clk_box    [[lindex [[$block findBTerm clk] getBPins] 0] getBBox]
set clk_x      [expr {([$clk_box xMin] + [$clk_box xMax]) / 2}]
set register   [$block findInst select_register]
set register_x [on_site [expr {$clk_x - round(0.265 * $dbu)}]]
set root_x     [expr {$register_x - [[[ord::get_db] findMaster $root_cell] getWidth]}]
set right_x    [expr {$register_x + [[$register getMaster] getWidth]}]
set y          [$row_box yMin]

foreach inst [$block getInsts] {
  if {![$inst isFixed]} {
    continue
  }
  set box [$inst getBBox]
  if {[$box yMin] < $y + [$row_box dy] && [$box yMax] > $y &&
      [$box xMin] < $right_x && [$box xMax] > $root_x} {
    error "[$inst getName] lies where the root buffer and select register go"
  }
}

# ---------------------------------------------------------------- clock root
# The root buffer takes every clock sink except the select register, so that
# the clock port carries just two pins, and it is the whole tree. CTS must
# skip the port net, because it otherwise buffers it and balances the select
# register with delay cells (1.67 ns of latency with a buf_2 root).
set sinks {}
foreach pin [get_pins -of_objects [get_nets clk] -filter "direction == input"] {
  if {[get_full_name $pin] ne "select_register/CLK"} {
    lappend sinks $pin
  }
}
insert_buffer -buffer_cell $root_cell -net clk -load_pins $sinks \
  -location [list [expr {double($root_x) / $dbu}] [expr {double($y) / $dbu}]] \
  -buffer_name clock_root -net_name clock_leaves
set_cts_config -skip_nets clk

set root_inst ""
foreach pin $sinks {
  set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
  if {[llength $driver] != 1} {
    error "clock sink [get_full_name $pin] has no single driver"
  }
  set name [get_full_name [get_cells -of_objects $driver]]
  if {$root_inst ne "" && $name ne $root_inst} {
    error "clock sinks split between $root_inst and $name"
  }
  set root_inst $name
}

# ---------------------------------------------------------------- fix in place
foreach {inst x orient} [list [$block findInst $root_inst] $root_x MY $register $register_x R0] {
  $inst setOrient $orient
  $inst setLocation $x $y
  $inst setPlacementStatus FIRM
}
puts "clock root $root_inst at [expr {double($root_x) / $dbu}] and select register at\
      [expr {double($register_x) / $dbu}], [expr {double($y) / $dbu}] um"
