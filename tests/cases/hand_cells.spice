* cells without transistors in the kit's port order, for hand calculations of the measured charges
* Y follows VPWR - A through 1 kohm, so that the session's 1 mohm hold source holds Y in the hold pass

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
