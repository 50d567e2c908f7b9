* avid_hv library entry of tap
* Written by avid cell from the hand-written schematic; do not edit.
.subckt tap VGND VNB VPB VPWR
.ends
