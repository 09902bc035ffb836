* zc_inv_1 at the ss corner without alterparam or reset
.lib "{{models}}" ss
.include "{{netlist}}"
.temp {{temp}}

vpwr vpwr 0 {{vdd}}
vgnd vgnd 0 0
vin drive 0 pwl({{pwl}})
vam drive pin 0
xdut pin vgnd vgnd vpwr vpwr out zc_inv_1
cload out 0 {{load}}

.control
set noaskquit
tran {{t_step}} {{t_stop}} 0 {{max_step}}
meas tran delay trig v(pin) val={{v_half}} rise=1 targ v(out) val={{v_half}} fall=1
meas tran transition trig v(out) val={{v_high}} fall=1 targ v(out) val={{v_low}} fall=1
echo "zc: point = 0"
echo "zc: delay = $&delay"
echo "zc: transition = $&transition"
quit
.endc
.end
