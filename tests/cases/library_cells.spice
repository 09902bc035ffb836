* made-up cells in the kit's port order for the library assembly tests; device sizes are not characterised

* Y = !((A1&A2)|B), six devices
.subckt zc_case_a21oi A1 A2 B VGND VNB VPB VPWR Y
XP1 n1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 n1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP3 Y B n1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 Y A1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n2 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* X = A, four devices
.subckt zc_case_buf A VGND VNB VPB VPWR X
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
