# ==============================================================================
# limits_probe.tcl  limit figures of timing.tcl to six digits
# ==============================================================================
# Run like timing.tcl, from a root that holds its inputs, with PROBE_NETS set
# to the nets to describe. The stop of timing.tcl is caught, and every line
# of the probe's own begins with "probe".

set timing [file normalize [file join [file dirname [info script]] ../../flow/adder4/timing.tcl]]
set stopped [catch {source $timing} message]
puts "probe verdict [expr {$stopped ? {stopped} : {passed}}]"
if {$stopped} {
    puts "probe message $message"
}

# ---- worst pin of each check ----------------------------------------------------

foreach {check figure} {max_slew slew max_capacitance capacitance} {
    with_output_to_variable text [list report_check_types -$check -verbose -digits 6]
    set pattern "Pin (\\S+) \[v^\]\\s*\\n\\s*max $figure\\s+(\\S+)\\s*\\n\\s*$figure\\s+(\\S+)\\s*\\n\[-\\s\]*Slack\\s+(\\S+)"
    if {[regexp $pattern $text -> pin limit value slack]} {
        puts "probe worst $check $pin $value $limit $slack"
    } else {
        puts "probe worst $check unread"
    }
}

# ---- nets -----------------------------------------------------------------------
# The total capacitance of a net is its wire and pin load, with any port load
# of the constraints; the larger of a range is given.

foreach name $::env(PROBE_NETS) {
    with_output_to_variable text [list report_net -digits 6 $name]
    if {![regexp {Total capacitance: ([-0-9.eE+]+)} $text -> total] ||
        ![regexp {Driver pins\s*\n\s*(\S+) (\S+)(?: port| \((\S+)\))} $text -> driver direction cell]} {
        puts "probe net $name unread"
        continue
    }
    regexp {Total capacitance: [-0-9.eE+]+-([-0-9.eE+]+)} $text -> total
    puts "probe net $name $total $driver [expr {$cell eq {} ? {port} : $cell}]"

    set pins [concat [get_ports -quiet -of_objects [get_nets $name]] [get_pins -quiet -of_objects [get_nets $name]]]
    foreach pin $pins {
        with_output_to_variable text [list report_slews -digits 6 $pin]
        set largest {}
        foreach value [regexp -all -inline {[0-9]+\.[0-9]+} $text] {
            if {$largest eq {} || $value > $largest} {
                set largest $value
            }
        }
        puts "probe slew [get_full_name $pin] $largest"
    }
}
