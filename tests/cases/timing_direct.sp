* direct timing run {{cell}} {{pin}} {{state}} at {{slew}} ns into {{load}} pF
.include "{{models}}"
.include "{{netlist}}"
.temp {{temp}}

vsupply supply 0 {{vdd}}
vground ground 0 0
* the 20-80 percent time of a full-swing ramp is 0.6 of its length
vstim pin 0 pwl(0 {{v_start}} 0.1n {{v_start}} {{ramp_end}} {{v_end}})
{{side_sources}}
xcell {{connections}} {{subckt}}
cl out 0 {{load_farad}}

.control
set noaskquit
tran 0.1p {{stop}} 0 {{max_step}}
meas tran t_out_mid when v(out)={{v_mid}} {{sense}}=1
meas tran t_out_low when v(out)={{v_low}} {{sense}}=1
meas tran t_out_high when v(out)={{v_high}} {{sense}}=1
echo "zc: point = 0"
echo "zc: t_out_mid = $&t_out_mid"
echo "zc: t_out_low = $&t_out_low"
echo "zc: t_out_high = $&t_out_high"
quit
.endc
.end
