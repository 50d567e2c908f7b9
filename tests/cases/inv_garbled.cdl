* inv_garbled: the nfet line lacks its body and model
.subckt inv_garbled A VGND VNB VPB VPWR Y
MN0 Y A VGND
MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
