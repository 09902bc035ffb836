* cells without transistors in the kit's port order, for hand calculations of the measured charges
* Y follows VPWR - A through a resistor, 1 kohm unless noted, so that the session's 1 mohm hold source holds Y
* in the hold pass

* 2 fF from A to ground
.subckt zc_hand_cap A VGND VNB VPB VPWR Y
cgate A VGND 2f
edrive drive VGND VPWR A 1
rdrive drive Y 1k
.ends

* 2 fF from A to ground and 1 fF from A to Y
.subckt zc_hand_miller A VGND VNB VPB VPWR Y
cgate A VGND 2f
ccouple A Y 1f
edrive drive VGND VPWR A 1
rdrive drive Y 1k
.ends

* an inverter of ideal parts: 3 fF from A to Y, 1 fF from Y to ground, and Y driven towards VPWR - A
* through 100 kohm, 450 ps with 0.5 fF of load, so that Y floats through a 10 ps ramp and settles in 3 ns
.subckt zc_hand_overshoot A VGND VNB VPB VPWR Y
ccouple A Y 3f
cout Y VGND 1f
edrive drive VGND VPWR A 1
rdrive drive Y 100k
.ends
