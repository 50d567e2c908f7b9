* empty_logic: ports but no device
.subckt empty_logic A VGND VNB VPB VPWR Y
.ends
