* a transient that ngspice aborts half way, measured by an integral alone
v1 a 0 pwl(0 0 1n 1 2n 1)
b1 b 0 i = 1e-3*(v(b) - (v(a) > 0.5 ? 5 : 0)) + 1e6*(v(b) - (v(a) > 0.5 ? 5 : 0))^3
c1 b 0 1f
.options reltol=1e-9 abstol=1e-20 vntol=1e-15 itl4=2

.control
set noaskquit
tran 1p 2n
meas tran charge integ v(a) from=0.1n to=1.9n
echo "zc: point = 0"
echo "zc: charge = $&charge"
quit
.endc
.end
