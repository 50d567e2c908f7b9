* avid_hv library entry of aoi21_1
* Written by avid cell from the hand-written schematic; do not edit.
.subckt aoi21_1 A1 A2 B1 VGND VNB VPB VPWR Y
MN0 Y A1 n0 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MN1 n0 A2 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MN2 Y B1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 p0 A1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MP1 p0 A2 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MP2 Y B1 p0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
