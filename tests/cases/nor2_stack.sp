* zc_nor2_1 A rising with B low, the node between the series pfets probed
.include "{models}"
.include "{cells}/zc_nor2_1.spice"
.temp 25

vpwr vpwr 0 1.8
vin drive 0 pwl(0 0 {start}n 0 {end}n 1.8 {stop}n 1.8)
vam drive pin 0
xdut pin 0 0 0 vpwr vpwr out zc_nor2_1
cload out 0 {load}p

.control
tran {step}n {stop}n 0 {step}n
meas tran stack_begin find v(xdut.stack) at={window_begin}n
meas tran stack_end find v(xdut.stack) at={window_end}n
meas tran out_begin find v(out) at={window_begin}n
meas tran out_end find v(out) at={window_end}n
echo "zc: point = 0"
echo "zc: stack_begin = $&stack_begin"
echo "zc: stack_end = $&stack_end"
echo "zc: out_begin = $&out_begin"
echo "zc: out_end = $&out_end"
.endc
.end
