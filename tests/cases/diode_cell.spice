* zc_inv_1 with the kit's n+ to p-well diode on its input, whose model lies outside the FET part of the kit's library
.subckt zc_case_diode A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XD VNB A sky130_fd_pr__diode_pw2nd_05v5 area=0.4347e-12 perim=2.64e-6
.ends
