tap well-tie bench
* ==============================================================================
* tap.sp            well-tie drops of the tap cell
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
VPWR  vpwr  0  {vdd}
VGND  vgnd  0  0

* ------------------------------------------------------------------------------
* Cell under test
* ------------------------------------------------------------------------------
* port order  VGND  VNB  VPB  VPWR
Xtap          vgnd  vnb  vpb  vpwr  tap

* ------------------------------------------------------------------------------
* Well currents
* ------------------------------------------------------------------------------
* The 1 Gohm bleeds keep each well node solvable when its tie is open. An
* open tie then reads as a drop of 1 MV, far above any limit.
IPB   0     vpb   1m
INB   0     vnb   1m
RPB   vpb   vpwr  1g
RNB   vnb   vgnd  1g

.control
op

* drops
let vpb_drop = v(vpb) - v(vpwr)
let vnb_drop = v(vnb) - v(vgnd)
print vpb_drop
print vnb_drop
.endc

.end
