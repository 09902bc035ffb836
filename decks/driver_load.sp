* zapincap driver table {{driver}} {{corner}}
.include "{{models}}"
.include "{{driver_netlist}}"
.temp {{temp}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0

* the kit driver into a linear capacitor
vcap_input cap_input 0 pwl(0 0 1n 0)
xcap_driver {{cap_driver}} {{driver}}
ccap cap 0 1f

.control
set noaskquit
.endc
.end
