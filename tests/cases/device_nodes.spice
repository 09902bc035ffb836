* device lines of every kind that a cell netlist may hold, right and one node short
.subckt case_right A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w = 1.0 l = 0.15
+ mult=1
XLOCAL A Y case_pair
M1 Y A VGND VNB nmodel
R1 A Y 1k
C1 A VGND 2f
L1 A Y 1n
D1 VGND A dmodel
V1 A VGND 1.8
I1 A VGND 1u
B1 A VGND v=1
E1 A VGND Y VGND 1
G1 A VGND Y VGND 1m
F1 A VGND V1 2
H1 A VGND V1 2
J1 A Y VGND jmodel
* a comment
.ends

.subckt case_pair P Q
R1 P Q 1k
.ends

.subckt case_x_short A VGND VNB VPB VPWR Y
XMN Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt case_x_long A VGND VNB VPB VPWR Y
XMN Y A VGND VNB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt case_m_short A VGND VNB VPB VPWR Y
M1 Y A VGND nmodel w=1u
.ends

.subckt case_m_long A VGND VNB VPB VPWR Y
M1 Y A VGND VNB VNB nmodel
.ends

.subckt case_r_short A VGND VNB VPB VPWR Y
R1 A 1k
.ends

.subckt case_c_parameter A VGND VNB VPB VPWR Y
C1 A c=2f
.ends

.subckt case_unknown_subckt A VGND VNB VPB VPWR Y
XU A Y case_none
.ends

.subckt case_unknown_kind A VGND VNB VPB VPWR Y
K1 L1 L2 0.9
.ends
