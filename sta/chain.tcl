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

proc chain_arrival {side edge} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports in] -to [get_ports out] -path_delay $side]
  if {[llength $ends] != 1} {
    error "found [llength $ends] $side paths from a $edge at in to out, expected 1"
  }
  return [[lindex $ends 0] data_arrival_time]
}

# max takes the slower input edge, min the faster
proc chain_report {} {
  foreach side {max min} {
    set rise [chain_arrival $side rise]
    set fall [chain_arrival $side fall]
    if {($side eq "max") == ($rise >= $fall)} {
      set edge rise
      set arrival $rise
    } else {
      set edge fall
      set arrival $fall
    }
    puts "chain: ${side}_ns = [sta::format_time $arrival 6]"
    puts "chain: ${side}_edge = $edge"
  }
  report_checks -unconstrained -from [get_ports in] -to [get_ports out] -path_delay min_max \
    -fields {slew cap} -digits 6
}

# time from the tables and write the SDF, or time from the SDF alone
switch -- $chain_step {
  time {
    foreach name {chain_slew_ns chain_load_pf} {
      if {![info exists $name]} {
        error "chain.tcl needs the variable $name"
      }
    }
    set_input_transition $chain_slew_ns [get_ports in]
    set_load $chain_load_pf [get_ports out]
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
