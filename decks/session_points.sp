compose slew_list values {{slews}}
compose load_list values {{loads}}
compose nparam_list values {{nparams}}
compose pparam_list values {{pparams}}
compose settle_list values {{settles}}
compose stop_list values {{stops}}
compose hold_list values {{holds}}

foreach k {{indices}}
  let nparam = nparam_list[$k]
  let pparam = pparam_list[$k]
  alterparam {{nparam_name}} = $&nparam
  alterparam {{pparam_name}} = $&pparam
  reset

  * reset restores every alter and the temperature, so all are applied again
  option temp = {{temp}}
  let ramp = slew_list[$k] / {{slew_span}}
  let settle = settle_list[$k]
  let t_start = {{t_lead}}
  let t_end = t_start + ramp
  let t_window_begin = t_start + {{window_begin}} * ramp
  let t_window_end = t_start + {{window_end}} * ramp
  let t_far = t_end + settle
  let t_stop = t_end + stop_list[$k]
  let t_step = ramp / {{ramp_segments}}
  let t_last = t_stop - t_step

  * collinear breakpoints keep the solver's steps short through the ramp and just after it
{{breakpoints}}
  alter @vin[pwl] = [ {{pwl}} ]
  let load = load_list[$k]
  alter cload $&load

  * free pass
  alter rhold {{r_open}}
  tran $&t_step $&t_stop 0 {{max_step}}
  meas tran q_edge integ i(vam) from=$&t_window_begin to=$&t_window_end
  meas tran q_ramp integ i(vam) from=$&t_start to=$&t_end
  meas tran q_full integ i(vam) from=$&t_start to=$&t_stop
  meas tran delay trig v(pin) val={{v_in_delay}} {{in_sense}}=1 targ v(out) val={{v_out_delay}} {{out_sense}}=1
  meas tran transition trig v(out) val={{v_out_first}} {{out_sense}}=1 targ v(out) val={{v_out_second}} {{out_sense}}=1
  meas tran v_out_end find v(out) at=$&t_last
  meas tran v_out_max max v(out) from=$&t_start to=$&t_stop
  meas tran v_out_min min v(out) from=$&t_start to=$&t_stop
  meas tran temp_applied find v(temp_sense) at=$&t_start
  echo "zc: point = $k"
  echo "zc: nparam = $&nparam"
  echo "zc: pparam = $&pparam"
  echo "zc: ramp = $&ramp"
  echo "zc: load = $&load"
  echo "zc: temp = $&temp_applied"
  echo "zc: q_edge = $&q_edge"
  echo "zc: q_ramp = $&q_ramp"
  echo "zc: q_full = $&q_full"
  echo "zc: delay = $&delay"
  echo "zc: transition = $&transition"
  echo "zc: v_out_end = $&v_out_end"
  echo "zc: v_out_max = $&v_out_max"
  echo "zc: v_out_min = $&v_out_min"

  * hold pass, at the points that ask for it
  let hold = hold_list[$k]
  echo "zc: hold = $&hold"
  if hold > 0.5
    alter rhold {{r_short}}
    tran $&t_step $&t_stop 0 {{max_step}}
    meas tran q_edge_hold integ i(vam) from=$&t_window_begin to=$&t_window_end
    meas tran q_ramp_hold integ i(vam) from=$&t_start to=$&t_end
    meas tran q_full_hold integ i(vam) from=$&t_start to=$&t_stop
    echo "zc: q_edge_hold = $&q_edge_hold"
    echo "zc: q_ramp_hold = $&q_ramp_hold"
    echo "zc: q_full_hold = $&q_full_hold"
  end
end
