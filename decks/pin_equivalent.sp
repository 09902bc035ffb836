* zapincap delay-equivalent load {{cell}} {{pin}} {{edge}} {{state}} {{corner}} driven by {{driver}}
* netlist digest {{netlist_digest}}
.include "{{models}}"
{{netlists}}
.temp {{temp}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{side_sources}}

* the kit driver into the cell's pin, its input the opposite edge
vpin_input pin_input 0 pwl(0 {{drive_start}} 1n {{drive_start}})
xpin_driver {{pin_driver}} {{driver}}
xdut {{connections}} {{subckt}}
cload out 0 1f

* the same driver into a linear capacitor
vcap_input cap_input 0 pwl(0 {{drive_start}} 1n {{drive_start}})
xcap_driver {{cap_driver}} {{driver}}
ccap cap 0 1f

.control
set noaskquit
.endc
.end
