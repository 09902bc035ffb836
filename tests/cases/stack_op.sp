* operating points of {{cell}} with {{pin}} low and then high, {{state}}, corner {{corner}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
vpin pin 0 0
{{side_sources}}
xdut {{connections}} {{subckt}}

btemp temp_sense 0 v = temper
rtemp temp_sense 0 1

.control
set noaskquit
compose level_list values (0) ({{vdd}})
alterparam {{nparam_name}} = {{nparam}}
alterparam {{pparam_name}} = {{pparam}}
reset
option temp = {{temp}}

foreach k 0 1
  let level = level_list[$k]
  alter vpin $&level
  op
  let temp_applied = v(temp_sense)
  let v_pin = v(pin)
  let v_out = v(out)
  let v_stack = v(xdut.{{stack}})
{{lets}}
  echo "zc: point = $k"
  echo "zc: temp = $&temp_applied"
  echo "zc: v_pin = $&v_pin"
  echo "zc: v_out = $&v_out"
  echo "zc: v_stack = $&v_stack"
{{echoes}}
end
quit
.endc
.end
