# Timed path arrivals

set usage "usage: LIBERTY=FILE VERILOG=FILE TOP=MODULE INPUT_TRANSITION=NS OUTPUT_LOAD=PF\
 sta -no_init -no_splash -exit tcl/path_check.tcl"
foreach name {LIBERTY VERILOG TOP INPUT_TRANSITION OUTPUT_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set\n$usage"
  }
}

# Read the library and the design
# Every line printed here starts with "path_check:" or "path_arrival", so
# that rageta can refuse any other line, OpenSTA's own messages included.
puts "path_check: read_liberty $::env(LIBERTY)"
read_liberty $::env(LIBERTY)
puts "path_check: read_verilog $::env(VERILOG)"
read_verilog $::env(VERILOG)
link_design $::env(TOP)

# Constrain the port path
# The command units are set because the library's need not be ns and pF.
# No wire load model is set. OpenSTA does not apply a library's
# default_wire_load by itself (the kit Liberty names "1k", and its nets still
# show no wire capacitance).
set_cmd_units -time ns -capacitance pF
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [get_ports out]
set_input_transition $::env(INPUT_TRANSITION) [get_ports in]
set_load $::env(OUTPUT_LOAD) [get_ports out]
check_setup

# Print the arrival at out for each output edge
# The arrival is printed in seconds at OpenSTA's own precision, after the
# edge at in that starts the path.
foreach edge {rise fall} {
  set ends [find_timing_paths -path_delay max -${edge}_to [get_ports out]]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths end at out $edge, expected one"
  }
  set points [get_property [lindex $ends 0] points]
  set first [lindex $points 0]
  set last [lindex $points end]
  set start_pin [get_full_name [$first pin]]
  set end_pin [get_full_name [$last pin]]
  if {$start_pin ne "in" || $end_pin ne "out"} {
    error "the $edge path runs from $start_pin to $end_pin, not from in to out"
  }
  set start_edge [expr {[$first edge] eq "^" ? "rise" : "fall"}]
  set end_edge [expr {[$last edge] eq "^" ? "rise" : "fall"}]
  if {$end_edge ne $edge} {
    error "the path asked to $edge at out ends on $end_edge"
  }
  puts "path_arrival $edge $start_edge [$last arrival]"
}
puts "path_check: done"
