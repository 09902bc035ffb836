* zapincap truth table {{cell}} {{corner}}
* netlist digest {{netlist_digest}}
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
{{input_sources}}
xdut {{connections}} {{subckt}}

.control
set noaskquit
{{rows}}
quit
.endc
.end
