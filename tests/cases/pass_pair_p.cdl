* pass_pair_p: two p pass devices with no terminal in common, beside one nfet
.subckt pass_pair_p A B C D G H Y VNB VPB VGND
MP0 A G B VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
MP1 C H D VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
MN0 Y G VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends
