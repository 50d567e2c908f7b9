* tap: ties the n-well to VPWR and the substrate to VGND
.subckt tap VGND VNB VPB VPWR
.ends
