foreach name {chain_step chain_liberty chain_netlist chain_top chain_sdf} {
  if {![info exists $name]} {
    error "chain.tcl needs the variable $name"
  }
}

foreach file $chain_liberty {
  read_liberty $file
}
read_verilog $chain_netlist
link_design $chain_top
set_cmd_units -time ns -capacitance pF

proc chain_edge {path} {
  switch -- [$path edge] {
    "^" { return rise }
    "v" { return fall }
    default { error "path point [get_full_name [$path pin]] has the edge [$path edge]" }
  }
}

# arrival of one path and of each of its points, named by the input edge
proc chain_path {edge side} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -path_delay $side]
  if {[llength $ends] != 1} {
    error "found [llength $ends] $side paths from a $edge at in to out, expected 1"
  }
  set end [lindex $ends 0]
  puts "chain: path $edge $side = [sta::format_time [$end data_arrival_time] 6]"
  foreach point [get_property $end points] {
    puts "chain: point $edge $side [get_full_name [$point pin]] [chain_edge $point] [sta::format_time [$point arrival] 6]"
  }
}

proc chain_report {} {
  foreach edge {rise fall} {
    foreach side {max min} {
      chain_path $edge $side
    }
  }
  foreach edge {rise fall} {
    foreach side {max min} {
      report_checks -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -path_delay $side \
        -fields {slew cap} -digits 6
    }
  }
}

# time from the tables and write the SDF, or time from the SDF alone
switch -- $chain_step {
  time {
    foreach name {chain_slew_ns chain_load_pf chain_wire_nets chain_wire_pf chain_fanout_nets chain_fanout_pf} {
      if {![info exists $name]} {
        error "chain.tcl needs the variable $name"
      }
    }
    set_input_transition $chain_slew_ns [get_ports in]
    set_load $chain_load_pf [get_ports out]
    foreach net $chain_wire_nets {
      set_load $chain_wire_pf [get_nets $net]
    }
    foreach net $chain_fanout_nets {
      set_load $chain_fanout_pf [get_nets $net]
    }
    foreach net $chain_wire_nets {
      foreach side {max min} {
        set wire [[get_nets $net] wire_capacitance [sta::cmd_scene] $side]
        puts "chain: wire $net $side = [sta::format_capacitance $wire 6]"
      }
    }
    foreach net $chain_fanout_nets {
      foreach side {max min} {
        set wire [[get_nets $net] wire_capacitance [sta::cmd_scene] $side]
        puts "chain: fanout $net $side = [sta::format_capacitance $wire 6]"
      }
    }
    chain_report
    write_sdf -digits 6 -no_timestamp $chain_sdf
  }
  sdf {
    # no slew or load is set here, so figures equal to the time step's can only come from the SDF
    read_sdf $chain_sdf
    report_annotated_delay
    chain_report
  }
  default {
    error "chain_step must be time or sdf, not $chain_step"
  }
}
