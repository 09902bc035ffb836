.subckt zc_inv_1_probe A VGND VNB VPB VPWR Y
vgn A gn 0
vdn Y dn 0
vsn sn VGND 0
XMN dn gn sn VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
vgp A gp 0
vdp Y dp 0
vsp sp VPWR 0
XMP dp gp sp VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
