* avid_hv library entry of nand2_1
* Written by avid cell from the hand-written schematic; do not edit.
.subckt nand2_1 A B VGND VNB VPB VPWR Y
MN0 Y A n0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MN1 n0 B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MP1 Y B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
