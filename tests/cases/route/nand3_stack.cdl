* nand3_stack: Y = !(A & B & C), three nfets in series
.subckt nand3_stack A B C VGND VNB VPB VPWR Y
MN0 Y A n0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MN1 n0 B n1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MN2 n1 C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MP1 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MP2 Y C VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
