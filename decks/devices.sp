* zapincap device thresholds, corner {corner}
.include "{models}"
.option temp={temp}

vpwr vpwr 0 {vdd}
vsweep s 0 0
egp gp 0 vpwr s 1

{instances}

.control
set parameter = ( {parameters} )
set corner = ( {corner_values} )
set target = ( {targets} )

* kit as loaded
option temp={temp}
dc vsweep 0 {vdd} {sweep_step}
{plain_measures}
set plain = ( {plain_values} )

* the step runs first so that each parameter is left at its corner value
foreach point {points}
  foreach step {step} 0
    let value = $corner[$point] + $step
    set value_$step = $&value
    alterparam $parameter[$point] = $&value
    reset
    option temp={temp}
    dc vsweep 0 {vdd} {sweep_step}
    meas dc vt when i(vd$point)=$target[$point]
    set vt_$step = $&vt
  end

  * current at the threshold
  alter vsweep dc = $vt_0
  op
  let current = -i(vd$point)

  let index = $point - 1
  echo "zc: point = $&index"
  echo "zc: threshold_plain = $plain[$point]"
  echo "zc: threshold = $vt_0"
  echo "zc: threshold_step = $vt_{step}"
  echo "zc: value = $value_0"
  echo "zc: value_step = $value_{step}"
  echo "zc: current = $&current"
end
.endc
.end
