* zapincap timed chain {chain}, {stages}, into a load capacitor
.include "{models}"
{includes}
.temp {temperature}

vpwr vpwr 0 {supply}
vgnd vgnd 0 0

* straight ramps over the slew thresholds of the kit header, the input rising first and falling once
* the chain has settled
vin in 0 pwl(0 0 {rise_start}n 0 {rise_end}n {supply} {fall_start}n {supply} {fall_end}n 0 {stop}n 0)

{instances}
{wires}cload out 0 {load}p

.control
tran {step}n {stop}n 0 {step}n

* each delay is named by its input edge and ends at the output crossing of the chain's sense
meas tran rise_delay trig v(in) val={half} rise=1 targ v(out) val={half} {out_after_rise}=1
meas tran fall_delay trig v(in) val={half} fall=1 targ v(out) val={half} {out_after_fall}=1
meas tran out_before_rise find v(out) at={rise_start}n
meas tran out_before_fall find v(out) at={fall_start}n
meas tran out_at_end find v(out) at={settled}n
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9

* each stage from the crossing of its input net to that of its output net, the chain settling between edges
{stage_measures}

echo "zc: point = 0"
echo "zc: rise_ns = $&rise_ns"
echo "zc: fall_ns = $&fall_ns"
echo "zc: out_before_rise = $&out_before_rise"
echo "zc: out_before_fall = $&out_before_fall"
echo "zc: out_at_end = $&out_at_end"
{stage_echoes}
.endc
.end
