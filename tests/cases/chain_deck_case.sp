* zapincap timed chain deck_case, in > zc_nand2_1 > zc_nor2_1 > zc_inv_1 > out, into a load capacitor
.include "MODELS"
.include "ROOT/cells/zc_nand2_1.spice"
.include "ROOT/cells/zc_nor2_1.spice"
.include "ROOT/cells/zc_inv_1.spice"
.temp 25

vpwr vpwr 0 1.8
vgnd vgnd 0 0

* straight ramps over the slew thresholds of the kit header, the input rising first and falling once
* the chain has settled
vin in 0 pwl(0 0 0.1n 0 0.304124167n 1.8 3.6644325n 1.8 3.86855667n 0 7.238865n 0)

xu1 in vpwr vgnd vgnd vpwr vpwr n1 zc_nand2_1
xu2 n1 vgnd vgnd vgnd vpwr vpwr n2 zc_nor2_1
xu3 n2 vgnd vgnd vpwr vpwr out zc_inv_1
cload out 0 0.0095206p

.control
tran 0.001n 7.238865n 0 0.001n

* each delay is named by its input edge and ends at the output crossing of the chain's sense
meas tran rise_delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran fall_delay trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1
meas tran out_before_rise find v(out) at=0.1n
meas tran out_before_fall find v(out) at=3.6644325n
meas tran out_at_end find v(out) at=7.228865n
let rise_ns = rise_delay * 1e9
let fall_ns = fall_delay * 1e9

* each stage from the crossing of its input net to that of its output net, the chain settling between edges
meas tran delay1_rise trig v(in) val=0.9 rise=1 targ v(n1) val=0.9 fall=1
let delay1_rise_ns = delay1_rise * 1e9
meas tran delay1_fall trig v(in) val=0.9 fall=1 targ v(n1) val=0.9 rise=1
let delay1_fall_ns = delay1_fall * 1e9
meas tran delay2_rise trig v(n1) val=0.9 fall=1 targ v(n2) val=0.9 rise=1
let delay2_rise_ns = delay2_rise * 1e9
meas tran delay2_fall trig v(n1) val=0.9 rise=1 targ v(n2) val=0.9 fall=1
let delay2_fall_ns = delay2_fall * 1e9
meas tran delay3_rise trig v(n2) val=0.9 rise=1 targ v(out) val=0.9 fall=1
let delay3_rise_ns = delay3_rise * 1e9
meas tran delay3_fall trig v(n2) val=0.9 fall=1 targ v(out) val=0.9 rise=1
let delay3_fall_ns = delay3_fall * 1e9

echo "zc: point = 0"
echo "zc: rise_ns = $&rise_ns"
echo "zc: fall_ns = $&fall_ns"
echo "zc: out_before_rise = $&out_before_rise"
echo "zc: out_before_fall = $&out_before_fall"
echo "zc: out_at_end = $&out_at_end"
echo "zc: delay1_rise_ns = $&delay1_rise_ns"
echo "zc: delay1_fall_ns = $&delay1_fall_ns"
echo "zc: delay2_rise_ns = $&delay2_rise_ns"
echo "zc: delay2_fall_ns = $&delay2_fall_ns"
echo "zc: delay3_rise_ns = $&delay3_rise_ns"
echo "zc: delay3_fall_ns = $&delay3_fall_ns"
.endc
.end
