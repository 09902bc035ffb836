* a two-input NOR under the name of a NAND cell, for the DC truth table
.subckt zc_case_nand2 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA VPWR A mid VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPB mid B Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
