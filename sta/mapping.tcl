foreach name {mapping_liberty mapping_netlist mapping_top} {
  if {![info exists $name]} {
    error "mapping.tcl needs the variable $name"
  }
}

read_liberty $mapping_liberty
read_verilog $mapping_netlist
link_design $mapping_top

# instances by library cell
set instances [get_cells *]
foreach instance $instances {
  set cell [get_property $instance liberty_cell]
  if {$cell eq ""} {
    error "instance [get_full_name $instance] of [get_property $instance ref_name] has no Liberty cell"
  }
  dict incr counts [get_property $cell name]
}
puts "mapping: instances = [llength $instances]"
if {[info exists counts]} {
  foreach name [lsort [dict keys $counts]] {
    puts "mapping: cell $name = [dict get $counts $name]"
  }
}

# one timed path to each output
set outputs [llength [all_outputs]]
set ends [find_timing_paths -unconstrained -path_delay max -group_path_count [expr {$outputs + 1}] \
  -endpoint_path_count 1]
puts "mapping: endpoints = [llength $ends]"
report_checks -unconstrained -path_delay min_max -fields {slew cap input_pins} -digits 4
