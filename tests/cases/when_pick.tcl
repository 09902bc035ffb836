foreach name {when_liberty when_netlist when_top when_slew_ns when_load_pf} {
  if {![info exists $name]} {
    error "when_pick.tcl needs the variable $name"
  }
}

read_liberty $when_liberty
read_verilog $when_netlist
link_design $when_top
set_cmd_units -time ns -capacitance pF
set_input_transition $when_slew_ns [get_ports B]
set_load $when_load_pf [get_ports Y]

# every arc from B to Y with its condition, whether a constant disables it, and its delay
set arcs {}
foreach edge [get_timing_edges -from [get_pins u1/B] -to [get_pins u1/Y]] {
  set cond [sta::Edge_cond $edge]
  set disabled [$edge is_disabled_constant]
  foreach arc [$edge timing_arcs] {
    set from [$arc from_edge_name]
    foreach side {max min} {
      set delay [sta::format_time [sta::Edge_arc_delay $edge $arc [sta::cmd_scene] $side] 6]
      puts "when_pick: arc $from $side $cond disabled $disabled = $delay"
      lappend arcs [list $from $side $cond $disabled $delay]
    }
  }
}

# the path of each input edge, and the enabled arcs whose delay is its arrival
foreach from {rise fall} {
  foreach side {max min} {
    set ends [find_timing_paths -unconstrained -${from}_from [get_ports B] -to [get_ports Y] -path_delay $side]
    if {[llength $ends] != 1} {
      error "found [llength $ends] $side paths from a $from at B to Y, expected 1"
    }
    set arrival [sta::format_time [[lindex $ends 0] data_arrival_time] 6]
    puts "when_pick: path $from $side = $arrival"
    set taken {}
    foreach entry $arcs {
      lassign $entry arc_from arc_side cond disabled delay
      if {$arc_from eq $from && $arc_side eq $side && !$disabled && $delay eq $arrival} {
        lappend taken $cond
      }
    }
    puts "when_pick: taken $from $side = [join $taken ,]"
  }
}
puts "when_pick: done"
