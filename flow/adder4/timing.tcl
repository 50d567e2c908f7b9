# ==============================================================================
# timing.tcl        OpenSTA of the routed adder block at one corner
# ==============================================================================
# Run from the project root: sta -exit flow/adder4/timing.tcl, with CORNER
# set to tt_025C_3v30 or ss_100C_3v00 and RC to nom or max.

set corner $::env(CORNER)
set rc     $::env(RC)
set out    build/block

read_liberty build/lib/avid_hv__$corner.lib
read_verilog $out/adder4_routed.v
link_design adder4
read_spef $out/adder4_$rc.spef
read_sdc flow/adder4/adder4.sdc

# ---- paths ----------------------------------------------------------------------

set fields {slew cap input_pins}
puts "==== longest path at $corner, $rc RC"
report_checks -unconstrained -path_delay max -fields $fields -digits 4
puts "==== cin to cout at $corner, $rc RC"
report_checks -unconstrained -path_delay max -from [get_ports cin] -to [get_ports cout] -fields $fields -digits 4

# ---- nets -----------------------------------------------------------------------

puts "==== limits at $corner"
set slews      [sta::max_slew_violation_count]
set capacities [sta::max_capacitance_violation_count]
puts "max_slew violations: $slews"
puts "max_capacitance violations: $capacities"
report_check_types -max_slew -max_capacitance
if {$slews + $capacities > 0} {
    error "nets of the block break the Liberty's max_transition or max_capacitance at $corner"
}
