* tap_no_vpb: tap whose subcircuit has no VPB port
.subckt tap_no_vpb VGND VNB VPWR
.ends
