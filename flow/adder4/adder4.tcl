# ==============================================================================
# adder4.tcl        place and route of the adder block
# ==============================================================================
# Run from the project root: openroad -exit -no_init flow/adder4/adder4.tcl

source [file join [file dirname [info script]] rows.tcl]

set out       build/block
set tech_lef  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set liberty   build/lib/avid_hv__tt_025C_3v30.lib
set netlist   $out/adder4_synth.v
set tap_name  tap
# two threads, as on the 2-core CI machine
set threads   2
set template  [read_template tech/template.toml]
set rules     [read_rules tech/rules.toml]
set started   [clock milliseconds]

proc step {name} {
    global started
    puts [format "==== adder4 %-18s %6.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# ---- design -------------------------------------------------------------------

read_lef $tech_lef
read_lef tech/avid_hv_site.lef
foreach lef [lsort [glob build/cells/*.lef]] {
    read_lef $lef
}
read_liberty $liberty
read_verilog $netlist
link_design adder4
set_thread_count $threads

set db         [ord::get_db]
set block      [ord::get_db_block]
set dbu        [[ord::get_db_tech] getDbUnitsPerMicron]
set site_um    [template_value $template cell.site_width]
set height_um  [template_value $template cell.height]
set tap_master [$db findMaster $tap_name]
set site_dbu   [expr {round($site_um * $dbu)}]
set max_sites  [max_stretch_sites $template $rules]
set tap_sites  [expr {[$tap_master getWidth] / $site_dbu}]

# ---- row plans ------------------------------------------------------------------
# Each pair of fa_1, in name order, fills one row, and the flag logic takes
# the row between the first two pairs. Every fa_1 then lies in an unflipped
# row at the same offset to the met2 tracks, so the router computes its pin
# access once.

set sites  [dict create]
set adders {}
set logic  {}
foreach inst [$block getInsts] {
    set name [$inst getName]
    dict set sites $name [expr {[[$inst getMaster] getWidth] / $site_dbu}]
    if {[[$inst getMaster] getName] eq "fa_1"} {
        lappend adders $name
    } else {
        lappend logic $name
    }
}
set adders [lsort -dictionary $adders]
set logic  [lsort -dictionary $logic]

set row_cells {}
for {set i 0} {$i < [llength $adders]} {incr i 2} {
    lappend row_cells [lrange $adders $i [expr {$i + 1}]]
}
set row_cells [linsert $row_cells 1 $logic]

set widest 0
foreach names $row_cells {
    set width [plan_sites [plan_row $names $sites $tap_sites $max_sites] $sites $tap_sites]
    set widest [expr {max($widest, $width)}]
}

# ---- floorplan ------------------------------------------------------------------
# Ten sites and one row of margin leave room for the pins and their wires.
# initialize_floorplan makes the rows flipped in turn.

set margin_x  [expr {10 * $site_um}]
set margin_y  $height_um
set core_w    [expr {$widest * $site_um}]
set core_h    [expr {[llength $row_cells] * $height_um}]
initialize_floorplan -site avid_hv \
    -die_area  [list 0 0 [expr {$core_w + 2 * $margin_x}] [expr {$core_h + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] [expr {$margin_y + $core_h}]]

# ---- tracks ---------------------------------------------------------------------
# li1 columns and met1 tracks are the template's, so that every pin lies on
# a crossing. met2 runs on the site grid: at the technology LEF's 0.46 um
# pitch each fa_1 at another offset to the tracks needs its own pin access.

set column_first [template_value $template tracks.li1_first]
set column_pitch [template_value $template tracks.li1_pitch]
set track_first  [template_value $template tracks.met1_first]
set track_pitch  [template_value $template tracks.met1_pitch]
foreach layer {li1 met1 met2} {
    make_tracks $layer -x_offset $column_first -x_pitch $column_pitch \
        -y_offset $track_first -y_pitch $track_pitch
}
foreach layer {met3 met4 met5} {
    make_tracks $layer
}

# ---- packed rows ----------------------------------------------------------------

set rows [lsort -command {apply {{a b} {
    expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
}}} [$block getRows]]

proc place_rows {} {
    global block rows row_cells sites tap_sites max_sites tap_master
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq [$tap_master getName]} {
            odb::dbInst_destroy $inst
        }
    }
    set index 0
    foreach names $row_cells {
        place_plan $block [lindex $rows $index] [plan_row $names $sites $tap_sites $max_sites] $tap_master $index
        incr index
    }
}

# Centre of an instance's box in dbu along x.
proc centre_x {inst} {
    set box [$inst getBBox]
    return [expr {([$box xMin] + [$box xMax]) / 2.0}]
}

# The flag row is ordered by the mean x of each cell's neighbours, three
# times over, ties broken by name.
place_rows
set logic_row [lsearch -exact $row_cells $logic]
for {set pass 0} {$pass < 3} {incr pass} {
    set keyed {}
    foreach name $logic {
        set inst  [$block findInst $name]
        set total 0.0
        set count 0
        foreach iterm [$inst getITerms] {
            set net [$iterm getNet]
            if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
                continue
            }
            foreach other [$net getITerms] {
                if {[[$other getInst] getName] ne $name} {
                    set total [expr {$total + [centre_x [$other getInst]]}]
                    incr count
                }
            }
        }
        set mean [expr {$count > 0 ? $total / $count : 0.0}]
        lappend keyed [list $mean $name]
    }
    set logic {}
    foreach item [lsort -real -index 0 [lsort -dictionary -index 1 $keyed]] {
        lappend logic [lindex $item 1]
    }
    lset row_cells $logic_row $logic
    place_rows
}

check_rows $block $tap_name $max_sites
puts "rows (taps at most $max_sites sites apart):"
set index 0
foreach names $row_cells {
    set plan [plan_row $names $sites $tap_sites $max_sites]
    puts [format "  row %d  %-2s %3d sites  %s" $index [[lindex $rows $index] getOrient] \
        [plan_sites $plan $sites $tap_sites] [join $plan " "]]
    incr index
}
step placed

# ---- supplies -------------------------------------------------------------------
# Wells join their rails here, and the tap ties them in the layout.

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}  -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}  -ground
global_connect

# The cells' met1 rails, extended over the whole core, are joined by met4
# straps that reach the die edge, where their pins lie.
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -starts_with POWER
add_pdn_stripe -grid core -layer met1 -width [template_value $template rails.met1_width] -followpins
add_pdn_stripe -grid core -layer met4 -width 1.60 -pitch 27.60 -offset 6.00 -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen
step supplies

# ---- pins -----------------------------------------------------------------------

place_pins -hor_layers met3 -ver_layers met2 -corner_avoidance 2.0 -min_distance 0.96
check_placement -verbose
step pins

# ---- routing --------------------------------------------------------------------
# li1 stays inside the cells. detailed_route refuses -bottom_routing_layer
# in this OpenROAD, so the layers are set once for both routers.

set_routing_layers -signal met1-met3
global_route -verbose
step "global route"

detailed_route -output_drc $out/adder4_route_drc.rpt -verbose 1
step "detailed route"

set violations 0
if {[file exists $out/adder4_route_drc.rpt]} {
    set file [open $out/adder4_route_drc.rpt]
    set violations [regexp -all -line {^\s*violation type:} [read $file]]
    close $file
}
puts "router violations: $violations"

# ---- outputs --------------------------------------------------------------------
# The database and DEF are written before extraction, which drops the
# router's patches.

write_db      $out/adder4.odb
write_def     $out/adder4.def
write_verilog $out/adder4_routed.v

# nominal RC for tt, maximum RC for ss, from the kit's OpenRCX rules
set rcx $::env(PDK_ROOT)/sky130A/libs.tech/openlane
foreach corner {nom max} {
    extract_parasitics -ext_model_file $rcx/rules.openrcx.sky130A.$corner.calibre
    write_spef $out/adder4_$corner.spef
}
step written

if {$violations > 0} {
    error "detailed route left $violations violations (see $out/adder4_route_drc.rpt)"
}
