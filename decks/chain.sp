* zapincap timed chain zc_inv_1 zc_inv_lvtn_1 zc_inv_lvtp_1 zc_inv_1 into a load capacitor
.lib "{models}" {process}
.include "{cells}/zc_inv_1.spice"
.include "{cells}/zc_inv_lvtn_1.spice"
.include "{cells}/zc_inv_lvtp_1.spice"
.temp {temperature}

vpwr vpwr 0 {supply}
vgnd vgnd 0 0

* straight ramps of slew/0.6, the input rising first and falling once the chain has settled
vin in 0 pwl(0 0 {rise_start}n 0 {rise_end}n {supply} {fall_start}n {supply} {fall_end}n 0 {stop}n 0)

x1 in vgnd vgnd vpwr vpwr n1 zc_inv_1
x2 n1 vgnd vgnd vpwr vpwr n2 zc_inv_lvtn_1
x3 n2 vgnd vgnd vpwr vpwr n3 zc_inv_lvtp_1
x4 n3 vgnd vgnd vpwr vpwr out zc_inv_1
cload out 0 {load}p

.control
tran {step}n {stop}n 0 {step}n

meas tran rise_delay trig v(in) val={half} rise=1 targ v(out) val={half} rise=1
meas tran fall_delay trig v(in) val={half} fall=1 targ v(out) val={half} fall=1
meas tran out_before_rise find v(out) at={rise_start}n
meas tran out_before_fall find v(out) at={fall_start}n
meas tran out_at_end find v(out) at={settled}n
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9

echo "zc: point = 0"
echo "zc: rise_ns = $&rise_ns"
echo "zc: fall_ns = $&fall_ns"
echo "zc: out_before_rise = $&out_before_rise"
echo "zc: out_before_fall = $&out_before_fall"
echo "zc: out_at_end = $&out_at_end"
.endc
.end
