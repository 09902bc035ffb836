.subckt zc_a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMNA1 Y A1 stack VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNA2 stack A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPB1 Y B1 pull VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPA1 pull A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XMPA2 pull A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
