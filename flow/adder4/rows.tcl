# ==============================================================================
# rows.tcl          packed rows with taps, and their check
# ==============================================================================
# Until fill_1 is drawn, a one-site gap between cells breaks hvi.2a, hvntm.2
# and nwell.2a, so every row is packed: cells abutted, a tap at each end, and
# taps close enough for the latch-up rules.

# ---- template -------------------------------------------------------------------

# Values of tech/template.toml as a dict keyed section.key. Only the plain
# "key = value" lines of that file are read, and any other line is refused.
proc read_template {path} {
    set values  [dict create]
    set section ""
    set file    [open $path]
    set lines   [split [read $file] "\n"]
    close $file
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> name]} {
            set section $name
            continue
        }
        if {[regexp {^([A-Za-z0-9_]+)\s*=\s*("?)([^"]*)\2$} $line -> key quote value]} {
            dict set values "$section.$key" $value
            continue
        }
        error "$path:$number: line not read: $line"
    }
    return $values
}

proc template_value {template key} {
    if {![dict exists $template $key]} {
        error "tech/template.toml: no value for $key"
    }
    return [dict get $template $key]
}

# ---- rule table -----------------------------------------------------------------

# Drawn values of tech/rules.toml (kit + margin, in um) as a dict keyed by
# rule name. Every [[rule]] must give its name, kit and margin once, and
# any line that is not a [[rule]] header or a plain "key = value" is refused.
proc read_rules {path} {
    set file  [open $path]
    set lines [split [read $file] "\n"]
    close $file

    set rules  [dict create]
    set fields ""
    set start  0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {$line eq {[[rule]]}} {
            if {$start > 0} {
                set rules [add_rule $rules $fields "$path:$start"]
            }
            set fields [dict create]
            set start  $number
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path:$number: line not read: $line"
        }
        if {$start > 0 && $key eq "name"} {
            set read [regexp {^"([^"]+)"$} $value -> value]
        } elseif {$start > 0 && $key in {kit margin}} {
            set read [regexp {^[0-9]+(\.[0-9]+)?$} $value]
        } else {
            set read [regexp {^("[^"]*"|\[[^]]*\]|-?[0-9]+(\.[0-9]+)?)$} $value]
        }
        if {!$read} {
            error "$path:$number: value not read: $line"
        }
        if {$start > 0} {
            if {[dict exists $fields $key]} {
                error "$path:$number: $key given twice in one rule"
            }
            dict set fields $key $value
        }
    }
    if {$start > 0} {
        set rules [add_rule $rules $fields "$path:$start"]
    }
    return $rules
}

proc add_rule {rules fields where} {
    foreach key {name kit margin} {
        if {![dict exists $fields $key]} {
            error "$where: rule without $key"
        }
    }
    set name [dict get $fields name]
    if {[dict exists $rules $name]} {
        error "$where: rule $name given twice"
    }
    dict set rules $name [expr {[dict get $fields kit] + [dict get $fields margin]}]
    return $rules
}

proc rule_drawn {rules name} {
    if {![dict exists $rules $name]} {
        error "rule table: no rule $name"
    }
    return [dict get $rules $name]
}

# ---- latch-up distance ----------------------------------------------------------
# Magic measures LU.2 from the p-tap's licon centres and LU.3 from the
# n-tap's, and every diffusion must lie within 15 um of one. The p-tap's
# outer cuts sit licon.7 from its ends, 0.745 um inside the tap, and the
# n-tap's centred cuts 0.48 um inside, so a stretch between two taps may
# hold 2 (15 - 0.745) um of cells: 59 sites of 0.48 um.

set latchup_distance_um 15.0

# Lengths in units of the 5 nm grid, so that the n-tap's cuts are centred
# with the same rounding as in avid.
proc grid_units {um} {
    return [expr {round($um / 0.005)}]
}

# Distance from a tap's side edge to the centre of its nearest licon, the
# larger of the p-tap's and the n-tap's, in um.
proc tap_licon_inset {template rules} {
    set sites   [template_value $template tap.sites]
    set width   [grid_units [expr {$sites * [template_value $template cell.site_width]}]]
    set size    [grid_units [rule_drawn $rules licon.1]]
    set spacing [grid_units [rule_drawn $rules licon.2]]

    # p-tap: outer cuts at licon.7 from its ends
    set ptap [expr {[grid_units [template_value $template tap.ptap_side]] \
        + [grid_units [rule_drawn $rules licon.7]] + $size / 2.0}]

    # n-tap: as many cuts as fit within licon.6, centred
    set side  [expr {[grid_units [template_value $template tap.ntap_side]] \
        + [grid_units [rule_drawn $rules licon.6]]}]
    set span  [expr {$width - 2 * $side}]
    set count [expr {($span + $spacing) / ($size + $spacing)}]
    if {$count < 1} {
        error "the n-tap holds no licon"
    }
    set used  [expr {$count * $size + ($count - 1) * $spacing}]
    set ntap  [expr {$side + ($span - $used) / 2 + $size / 2.0}]

    return [expr {max($ptap, $ntap) * 0.005}]
}

proc max_stretch_sites {template rules} {
    global latchup_distance_um
    set site_um  [template_value $template cell.site_width]
    set inset_um [tap_licon_inset $template $rules]
    return [expr {int(floor(2.0 * ($latchup_distance_um - $inset_um) / $site_um + 1e-9))}]
}

# ---- row plans ------------------------------------------------------------------

# The cells of one row in order, with "TAP" wherever a tap goes: at each end
# and before any cell that would take the stretch past max_sites. sites is a
# dict of cell name to width in sites.
proc plan_row {names sites tap_sites max_sites} {
    set plan    [list TAP]
    set stretch 0
    foreach name $names {
        set width [dict get $sites $name]
        if {$width > $max_sites} {
            error "$name is $width sites wide, more than the $max_sites sites allowed between taps"
        }
        if {$stretch + $width > $max_sites} {
            lappend plan TAP
            set stretch 0
        }
        lappend plan $name
        incr stretch $width
    }
    lappend plan TAP
    return $plan
}

proc plan_sites {plan sites tap_sites} {
    set total 0
    foreach name $plan {
        if {$name eq "TAP"} {
            incr total $tap_sites
        } else {
            incr total [dict get $sites $name]
        }
    }
    return $total
}

# ---- placement ------------------------------------------------------------------

# Places a plan along one row from its origin, in the row's orientation, and
# creates the taps as tap_ROW_N.
proc place_plan {block row plan tap_master index} {
    set origin [$row getOrigin]
    set x      [lindex $origin 0]
    set y      [lindex $origin 1]
    set orient [$row getOrient]
    set taps   0
    foreach name $plan {
        if {$name eq "TAP"} {
            set inst [odb::dbInst_create $block $tap_master "tap_${index}_${taps}"]
            incr taps
        } else {
            set inst [$block findInst $name]
            if {$inst eq "NULL"} {
                error "no instance $name in the block"
            }
        }
        $inst setPlacementStatus PLACED
        $inst setOrient $orient
        $inst setLocation $x $y
        $inst setPlacementStatus FIRM
        incr x [[$inst getMaster] getWidth]
    }
}

# ---- row check ------------------------------------------------------------------

# Every instance must be placed on a row, in its orientation and on its site
# grid; each row must be abutted with no gap or overlap, begin and end with a
# tap, and hold at most max_sites of cells between two taps. Every failure
# is listed in one error.
proc check_rows {block tap_name max_sites} {
    set problems {}
    set dbu      [[[$block getDataBase] getTech] getDbUnitsPerMicron]
    set rows     [dict create]
    foreach row [$block getRows] {
        set origin [$row getOrigin]
        dict set rows [lindex $origin 1] [list [lindex $origin 0] [$row getOrient] [[$row getSite] getWidth]]
    }

    # instances by row
    set members [dict create]
    foreach inst [$block getInsts] {
        set name [$inst getName]
        if {![$inst isPlaced]} {
            lappend problems "$name is not placed"
            continue
        }
        set box [$inst getBBox]
        set x   [$box xMin]
        set y   [$box yMin]
        if {![dict exists $rows $y]} {
            lappend problems "$name at y = [format %.3f [expr {double($y) / $dbu}]] um is on no row"
            continue
        }
        lassign [dict get $rows $y] row_x row_orient site_width
        if {[$inst getOrient] ne $row_orient} {
            lappend problems "$name is [$inst getOrient] on a row of $row_orient"
        }
        if {($x - $row_x) % $site_width != 0} {
            lappend problems "$name at x = [format %.3f [expr {double($x) / $dbu}]] um is off the site grid"
        }
        set is_tap [expr {[[$inst getMaster] getName] eq $tap_name}]
        dict lappend members $y [list $x [$box xMax] $name $is_tap [expr {([$box xMax] - $x) / $site_width}]]
    }

    # each row in turn
    foreach y [lsort -integer [dict keys $members]] {
        set where "row at y = [format %.3f [expr {double($y) / $dbu}]] um"
        set cells [lsort -integer -index 0 [dict get $members $y]]
        lassign [lindex $cells 0] - - first first_tap
        if {!$first_tap} {
            lappend problems "$where begins with $first, not a tap"
        }
        lassign [lindex $cells end] - - last last_tap
        if {!$last_tap} {
            lappend problems "$where ends with $last, not a tap"
        }
        set previous ""
        set stretch  0
        set from     ""
        foreach cell $cells {
            lassign $cell x_min x_max name is_tap width
            if {$previous ne ""} {
                lassign $previous - previous_max previous_name
                if {$x_min > $previous_max} {
                    lappend problems [format "%s: gap of %.3f um between %s and %s" $where \
                        [expr {double($x_min - $previous_max) / $dbu}] $previous_name $name]
                } elseif {$x_min < $previous_max} {
                    lappend problems [format "%s: %s overlaps %s by %.3f um" $where $name $previous_name \
                        [expr {double($previous_max - $x_min) / $dbu}]]
                }
            }
            if {$is_tap} {
                if {$stretch > $max_sites} {
                    lappend problems "$where: $stretch sites of cells between $from and $name, more than\
                        the $max_sites sites within the latch-up distance"
                }
                set stretch 0
                set from    $name
            } else {
                incr stretch $width
            }
            set previous $cell
        }
        if {$stretch > $max_sites} {
            lappend problems "$where: $stretch sites of cells after $from, more than the $max_sites sites\
                within the latch-up distance"
        }
    }

    if {[llength $problems] > 0} {
        error "rows refused:\n  [join $problems "\n  "]"
    }
}
