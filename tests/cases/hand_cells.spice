* test cells with the kit's port order and no transistors, for the hand calculations of the measurement

* 2 fF to ground at A, and Y an inverting ideal source of gain -1 behind 1 kohm
.subckt zc_hand_cap A VGND VNB VPB VPWR Y
cgate A VGND 2f
edrive drive VGND VPWR A 1
rdrive drive Y 1k
.ends

* as above, with 1 fF from A to Y
.subckt zc_hand_miller A VGND VNB VPB VPWR Y
cgate A VGND 2f
ccouple A Y 1f
edrive drive VGND VPWR A 1
rdrive drive Y 1k
.ends
