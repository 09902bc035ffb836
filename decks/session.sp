* zapincap session {{cell}} {{pin}} {{edge}} {{state}} {{corner}}
* netlist digest {{netlist_digest}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
vin drive 0 pwl(0 {{v_start}} 1n {{v_start}} 2n {{v_end}} 3n {{v_end}})
vam drive pin 0
{{side_sources}}
xdut {{connections}} {{subckt}}
cload out 0 1f

* the circuit temperature as a voltage, echoed at every point
btemp temp_sense 0 v = temper
rtemp temp_sense 0 1

* hold source, open in the free pass and closed in the hold pass
rhold out held {{r_open}}
vhold held 0 {{v_hold}}

.control
set noaskquit
{{control}}
.endc
.end
