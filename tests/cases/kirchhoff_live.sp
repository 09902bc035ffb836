* resistor network with a 0 V sense source in each leg, loaded once for a live session
vsupply top 0 1
vsense_1 top a 0
r1 a mid 1k
vsense_2 mid b 0
r2 b 0 2k
vsense_3 mid c 0
r3 c 0 3k

.control
set noaskquit
.endc
.end
