* inv_widest: inverter with the widest single fingers the bands allow
.subckt inv_widest A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.885 l=0.5
MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.855 l=0.5
.ends
