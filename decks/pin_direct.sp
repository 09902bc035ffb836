* zapincap direct pin run {{cell}} {{pin}} {{edge}} {{state}} {{corner}}
* netlist digest {{netlist_digest}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}

vsupply supply 0 {{vdd}}
vground ground 0 0
vstim stim 0 pwl(0 {{v_start}} 1n {{v_end}})
vmeter stim dut_in 0
{{side_sources}}
xcell {{connections}} {{subckt}}
cl dut_out 0 1f

* temperature read back as a voltage
bheat heat 0 v = temper
rheat heat 0 1

.control
set noaskquit
compose table_slew values {{slews}}
compose table_load values {{loads}}
compose table_n values {{nparams}}
compose table_p values {{pparams}}
compose table_tail values {{tails}}

foreach index {{indices}}
  let value_n = table_n[$index]
  let value_p = table_p[$index]
  alterparam {{nparam_name}} = $&value_n
  alterparam {{pparam_name}} = $&value_p
  reset
  option temp = {{temp}}

  let edge_length = table_slew[$index] / {{slew_span}}
  let edge_begin = {{t_lead}}
  let edge_finish = edge_begin + edge_length
  let lower_cross = edge_begin + {{window_begin}} * edge_length
  let upper_cross = edge_begin + {{window_end}} * edge_length
  let run_end = edge_finish + table_tail[$index]
{{knots}}
  alter @vstim[pwl] = [ {{pwl}} ]
  let cap_value = table_load[$index]
  alter cl $&cap_value

  tran {{print_step}} $&run_end 0 {{max_step}}
  meas tran charge_window integ i(vmeter) from=$&lower_cross to=$&upper_cross
  meas tran charge_ramp integ i(vmeter) from=$&edge_begin to=$&edge_finish
  meas tran heat_applied find v(heat) at=$&edge_begin
  echo "zc: point = $index"
  echo "zc: nparam = $&value_n"
  echo "zc: pparam = $&value_p"
  echo "zc: ramp = $&edge_length"
  echo "zc: load = $&cap_value"
  echo "zc: temp = $&heat_applied"
  echo "zc: q_edge = $&charge_window"
  echo "zc: q_ramp = $&charge_ramp"
end
quit
.endc
.end
