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

* the nfet and pfet gates that A drives in zc_nand2_1 with B high, as linear capacitors of the gate
* capacitances from the ngspice operating points at tt with A low and A high, averaged over the two and
* rounded to four digits, which tests/test_stack_charge.py checks against its own operating points
* the stack node is held at VGND, where the nfet of B keeps it in the cell
.subckt zc_hand_nand2_stack A B VGND VNB VPB VPWR Y
cgd_n A Y 0.3241f
cgs_n A stack 0.2811f
cgb_n A VNB 0.1720f
cgd_p A Y 0.3203f
cgs_p A VPWR 0.3196f
cgb_p A VPB 0.3931f
vstack stack VGND 0
edrive drive VGND VPWR A 1
rdrive drive Y 1k
.ends
