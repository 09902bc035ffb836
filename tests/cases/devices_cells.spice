.subckt zc_case_inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
.subckt zc_case_inv_2 A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8
+ w=1.0 l=0.15
.ends
.subckt zc_case_inv_two_n A VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
.subckt zc_case_inv_two_p A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.18
XMP1 VPWR A Y VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
.subckt zc_case_inv_lvt A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
.subckt zc_case_inv_sized A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
.subckt zc_case_inv_nmos A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
RP Y VPWR 10k
.ends
