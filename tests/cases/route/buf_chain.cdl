* buf_chain: X = A through two inverters
.subckt buf_chain A VGND VNB VPB VPWR X
MN0 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN1 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP1 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
