# ==============================================================================
# pfet_g5v0d10v5.tcl  Magic's own thick-oxide pFET for the cut count
# ==============================================================================
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         tests/cases/magic/pfet_g5v0d10v5.tcl
# The GDS goes to $MAGIC_PFET_GDS, or to build/cases/magic_pfet_g5v0d10v5.gds.
# Only w, l and nf are set. The generator's other defaults stay, so the device
# has its guard ring and full metal.

# ---- output -------------------------------------------------------------------

if {[info exists ::env(MAGIC_PFET_GDS)] && $::env(MAGIC_PFET_GDS) ne ""} {
    set output $::env(MAGIC_PFET_GDS)
} else {
    set output build/cases/magic_pfet_g5v0d10v5.gds
}
file mkdir [file dirname $output]
file delete -force $output

# ---- device -------------------------------------------------------------------

load magic_pfet_g5v0d10v5 -silent
box 0 0 0 0
if {[catch {magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 M1 w 0.42 l 0.5 nf 3} problem]} {
    puts stderr "pfet_g5v0d10v5: the device generator failed: $problem"
    exit 1
}

# ---- stream out -----------------------------------------------------------------

select top cell
gds write $output
if {![file exists $output]} {
    puts stderr "pfet_g5v0d10v5: $output was not written"
    exit 1
}
exit 0
