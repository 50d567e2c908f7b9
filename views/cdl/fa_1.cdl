* avid_hv library entry of fa_1
* Written by avid cell from the hand-written schematic; do not edit.
.subckt fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
MN0 a_n A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 a_n A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN1 b_n B VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP1 b_n B VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN2 c_n CIN VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP2 c_n CIN VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN3 nand_x A b_n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP3 nand_x a_n b_n VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN4 nand_x a_n a_n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP4 nand_x A a_n VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN5 nor_x A a_n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP5 nor_x a_n a_n VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN6 nor_x a_n b_n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP6 nor_x A b_n VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN7 xor_x A b_n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP7 xor_x a_n b_n VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN8 xor_x a_n B VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP8 xor_x A B VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN9 xnor_x A B VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP9 xnor_x a_n B VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN10 xnor_x a_n b_n VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP10 xnor_x A b_n VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN11 and_d nand_x VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP11 and_d nand_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN12 or_d nor_x VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP12 or_d nor_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN13 xnor_d xor_x VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP13 xnor_d xor_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN14 xor_d xnor_x VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP14 xor_d xnor_x VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN15 COUT CIN or_d VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP15 COUT c_n or_d VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN16 COUT c_n and_d VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP16 COUT CIN and_d VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN17 SUM CIN xnor_d VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP17 SUM c_n xnor_d VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
MN18 SUM c_n xor_d VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP18 SUM CIN xor_d VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
