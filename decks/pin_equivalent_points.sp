compose slew_list values {{slews}}
compose load_list values {{loads}}
compose tail_list values {{tails}}
compose step_list values {{steps}}
compose active_list values {{actives}}

foreach k {{indices}}
  option temp = {{temp}}
  let ramp = slew_list[$k] / {{slew_span}}
  let t_start = {{t_lead}}
  let t_end = t_start + ramp
  let tail = tail_list[$k]
  let max_step = step_list[$k]
  let t_far = t_end + tail
  let t_stop = t_start + {{ramp_share}} * ramp + tail
  let t_step = ramp / {{ramp_segments}}
  let load = load_list[$k]
  let active = active_list[$k]

  * the driver of the pin or of the capacitor takes the ramp, and the other stays at its start
  if active > 0.5
    alter @vpin_input[pwl] = [ 0 {{drive_start}} $&t_start {{drive_start}} $&t_end {{drive_end}} $&t_far {{drive_end}} ]
    alter @vcap_input[pwl] = [ 0 {{drive_start}} $&t_far {{drive_start}} ]
    alter cload $&load
    tran $&t_step $&t_stop 0 $&max_step
    meas tran delay trig v(pin_input) val={{v_input}} {{drive_sense}}=1 targ v(pin) val={{v_pin}} {{edge}}=1
  else
    alter @vcap_input[pwl] = [ 0 {{drive_start}} $&t_start {{drive_start}} $&t_end {{drive_end}} $&t_far {{drive_end}} ]
    alter @vpin_input[pwl] = [ 0 {{drive_start}} $&t_far {{drive_start}} ]
    alter ccap $&load
    tran $&t_step $&t_stop 0 $&max_step
    meas tran delay trig v(cap_input) val={{v_input}} {{drive_sense}}=1 targ v(cap) val={{v_pin}} {{edge}}=1
  end
  echo "zc: point = $k"
  echo "zc: ramp = $&ramp"
  echo "zc: load = $&load"
  echo "zc: active = $&active"
  echo "zc: delay = $&delay"
end
