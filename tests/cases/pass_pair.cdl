* pass_pair: two n pass devices with no terminal in common
.subckt pass_pair A B C D G H VNB
MN0 A G B VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MN1 C H D VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
.ends
