* nor3_join: Y = !(A | B | C). The three nfets in parallel put Y on two
* contacts of the n row, which only met1 can join.
.subckt nor3_join A B C VGND VNB VPB VPWR Y
MN0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MN1 Y B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MN2 Y C VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 p0 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MP1 p1 B p0 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MP2 Y C p1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
