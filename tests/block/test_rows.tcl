# ==============================================================================
# test_rows.tcl     packed-row plans and the row check on hand-made rows
# ==============================================================================
# Run from the project root after make cells:
#   openroad -exit -no_init tests/block/test_rows.tcl
# The run ends with "test_rows: N of N cases passed", or with an error.

source flow/adder4/rows.tcl

read_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef tech/avid_hv_site.lef
foreach cell {tap inv_1 nand2_1 fa_1} {
    read_lef build/cells/$cell.lef
}
read_verilog tests/cases/block/rows_empty.v
link_design rows_empty
initialize_floorplan -site avid_hv -die_area {0 0 48.0 12.21} -core_area {0 4.07 48.0 8.14}

set db        [ord::get_db]
set block     [ord::get_db_block]
set row       [lindex [$block getRows] 0]
set site      [[$row getSite] getWidth]
set max_sites [max_stretch_sites 0.48]
set failures  0
set count     0

# ---- helpers --------------------------------------------------------------------

# Places a row from its origin. Items are master names, or "gap N" and
# "back N" to move by N sites before the next cell.
proc build_row {items} {
    global db block row site
    foreach inst [$block getInsts] {
        odb::dbInst_destroy $inst
    }
    set x [lindex [$row getOrigin] 0]
    set y [lindex [$row getOrigin] 1]
    set index 0
    foreach item $items {
        lassign $item word sites
        if {$word eq "gap"} {
            incr x [expr {$sites * $site}]
            continue
        }
        if {$word eq "back"} {
            incr x [expr {-$sites * $site}]
            continue
        }
        set inst [odb::dbInst_create $block [$db findMaster $word] "${word}_$index"]
        incr index
        $inst setOrient [$row getOrient]
        $inst setLocation $x $y
        $inst setPlacementStatus PLACED
        incr x [[$inst getMaster] getWidth]
    }
}

# expected: "pass", or a pattern that the refusal must match
proc expect {name items expected} {
    global block max_sites failures count
    incr count
    build_row $items
    set refused [catch {check_rows $block tap $max_sites} message]
    if {$expected eq "pass"} {
        set ok [expr {!$refused}]
    } else {
        set ok [expr {$refused && [regexp -- $expected $message]}]
    }
    if {$ok} {
        puts "ok    $name"
    } else {
        incr failures
        puts "FAIL  $name: expected $expected, got [expr {$refused ? $message : {no refusal}}]"
    }
}

proc repeat {count item} {
    return [lrepeat $count $item]
}

# ---- latch-up limit -------------------------------------------------------------

incr count
if {$max_sites == 60} {
    puts "ok    limit of 60 sites between taps"
} else {
    incr failures
    puts "FAIL  limit: $max_sites sites between taps, expected 60"
}

# ---- rows the check must pass ---------------------------------------------------

expect "tap, fa_1, tap"                 {tap fa_1 tap}                            pass
expect "60 sites of inv_1 between taps" [list tap {*}[repeat 15 inv_1] tap]       pass

# ---- rows the check must refuse -------------------------------------------------

expect "tap, fa_1, inv_1, tap (61 sites)" {tap fa_1 inv_1 tap} \
    {61 sites of cells between tap_0 and tap_3}
expect "61 sites of inv_1 and nand2_1" [list tap {*}[repeat 14 inv_1] nand2_1 tap] \
    {61 sites of cells}
expect "gap of one site"                {tap fa_1 {gap 1} tap}                    {gap of 0\.480 um between fa_1_1 and tap_2}
expect "overlap of one site"            {tap fa_1 {back 1} tap}                   {tap_2 overlaps fa_1_1 by 0\.480 um}
expect "row without a tap at its end"   {tap fa_1}                                {ends with fa_1_1, not a tap}
expect "row without a tap at its start" {fa_1 tap}                                {begins with fa_1_0, not a tap}

# ---- plans ----------------------------------------------------------------------

set sites [dict create a 57 b 4 c 60 d 61]
foreach {name names expected} {
    "fa_1 and inv_1 get a tap between them" {a b} {TAP a TAP b TAP}
    "60 sites stay one stretch"             {c}   {TAP c TAP}
} {
    incr count
    set plan [plan_row $names $sites 4 $max_sites]
    if {$plan eq $expected} {
        puts "ok    plan: $name"
    } else {
        incr failures
        puts "FAIL  plan: $name: got $plan, expected $expected"
    }
}
incr count
if {[catch {plan_row {d} $sites 4 $max_sites} message] && [string match "*61 sites wide*" $message]} {
    puts "ok    plan: a 61-site cell is refused"
} else {
    incr failures
    puts "FAIL  plan: a 61-site cell was not refused"
}

# ---- template reader ------------------------------------------------------------

incr count
if {[catch {read_template tests/cases/block/template_garbled.toml} message] &&
    [string match "*line not read*" $message]} {
    puts "ok    a garbled template line is refused"
} else {
    incr failures
    puts "FAIL  a garbled template line was read"
}
incr count
if {[catch {read_template tests/cases/block/no_such_template.toml}]} {
    puts "ok    a missing template is refused"
} else {
    incr failures
    puts "FAIL  a missing template was read"
}

if {$failures > 0} {
    error "test_rows: $failures of $count cases failed"
}
puts "test_rows: $count of $count cases passed"
