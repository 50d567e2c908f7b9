* port_body: inverter whose port BULK is only the nfet's body
.subckt port_body A BULK VGND VNB VPB VPWR Y
MN0 Y A VGND BULK sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
MP0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
