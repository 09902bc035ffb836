* a stage without transistors in the kit's port order: A is a linear 9 fF capacitor to ground and Y an
* ideal inverter of A, so that the delay-equivalent load of A is 9 fF on either edge
.subckt zc_case_cap A VGND VNB VPB VPWR Y
cpin A VGND 9f
edrive Y VGND VPWR A 1
.ends
