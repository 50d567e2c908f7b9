# ==============================================================================
# timing.tcl        OpenSTA of the routed adder block at one corner
# ==============================================================================
# Run from the project root: sta -exit flow/adder4/timing.tcl, with CORNER
# set to tt_025C_3v30 or ss_100C_3v00 and RC to nom or max.

set corner  $::env(CORNER)
set rc      $::env(RC)
set out     build/block
set liberty build/lib/avid_hv__$corner.lib

read_liberty $liberty
read_verilog $out/adder4_routed.v
link_design adder4
read_spef $out/adder4_$rc.spef

# ---- parasitics -----------------------------------------------------------------
# A SPEF cut short at a net boundary reads without an error, and OpenSTA then
# times the nets that it lacks with no wire. Every driver but the supply ports
# must therefore be annotated.

with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers\.(.*)Found (\d+) partially unannotated drivers\.} \
        $annotation -> - names partial]} {
    error "no count of unannotated drivers from report_parasitic_annotation"
}
set unannotated [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $names] {^(VGND|VPWR)$}]
if {[llength $unannotated] > 0 || $partial > 0} {
    error "$out/adder4_$rc.spef leaves [llength $unannotated] drivers without parasitics\
        ([join $unannotated { }]) and $partial in part"
}

# ---- transition limit -----------------------------------------------------------
# OpenSTA holds only output pins to the Liberty's default_max_transition, so a
# slow input port and the cell inputs that it drives would pass unchecked. The
# same figure is set on the design, which covers every pin and port.

set file [open $liberty]
set text [read $file]
close $file
if {![regexp {\mdefault_max_transition\s*:\s*([0-9.eE+-]+)\s*;} $text -> max_transition]} {
    error "$liberty: no default_max_transition"
}
set_max_transition $max_transition [current_design]

read_sdc flow/adder4/adder4.sdc

# ---- paths ----------------------------------------------------------------------

set fields {slew cap input_pins}
puts "==== longest path at $corner, $rc RC"
report_checks -unconstrained -path_delay max -fields $fields -digits 4
puts "==== cin to cout at $corner, $rc RC"
report_checks -unconstrained -path_delay max -from [get_ports cin] -to [get_ports cout] -fields $fields -digits 4

# ---- nets -----------------------------------------------------------------------
# OpenSTA leaves out of its counts any excess under its tolerance of 1e-15
# in SI units, which is 1 fF of capacitance, so the worst slack of each check
# is also held to zero.

puts "==== limits at $corner"
set slews       [sta::max_slew_violation_count]
set capacities  [sta::max_capacitance_violation_count]
set slew_slack  [sta::max_slew_check_slack]
set cap_slack   [sta::max_capacitance_check_slack]
puts "max_slew violations: $slews"
puts "max_capacitance violations: $capacities"
puts [format "max_slew worst slack: %.6f ns" $slew_slack]
puts [format "max_capacitance worst slack: %.6f pF" $cap_slack]
report_check_types -max_slew -max_capacitance
if {$slews + $capacities > 0 || $slew_slack < 0 || $cap_slack < 0} {
    error "nets of the block break the Liberty's max_transition or max_capacitance at $corner"
}
