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
set template  [read_template tech/template.toml]
set rules     [read_rules tech/rules.toml]
set max_sites [max_stretch_sites $template $rules]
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

# expected: a pattern that the error of script must match
proc expect_error {name script expected} {
    global failures count
    incr count
    set refused [catch {uplevel 1 $script} message]
    if {$refused && [string match $expected $message]} {
        puts "ok    $name"
    } else {
        incr failures
        puts "FAIL  $name: expected $expected, got [expr {$refused ? $message : {no error}}]"
    }
}

# A copy of tech/rules.toml in a temporary file, with the first "from"
# after the name of rule replaced by "to" within that rule's block.
proc edited_rules {rule from to} {
    set file [open tech/rules.toml]
    set text [read $file]
    close $file
    set start [string first "\"$rule\"" $text]
    set at    [string first $from $text $start]
    set next  [string first {[[rule]]} $text $start]
    if {$start < 0 || $at < 0 || ($next >= 0 && $at > $next)} {
        error "tech/rules.toml: no \"$from\" in rule $rule"
    }
    set text [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    set channel [file tempfile path rules.toml]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ---- latch-up limit -------------------------------------------------------------

incr count
set inset [tap_licon_inset $template $rules]
if {abs($inset - 0.745) < 1e-9} {
    puts "ok    licon centres 0.745 um inside the tap"
} else {
    incr failures
    puts "FAIL  inset: licon centres $inset um inside the tap, expected 0.745"
}

incr count
if {$max_sites == 59} {
    puts "ok    limit of 59 sites between taps"
} else {
    incr failures
    puts "FAIL  limit: $max_sites sites between taps, expected 59"
}

# An n-tap 0.80 um from the tap's sides holds two cuts 1.02 um inside, which
# takes the limit to 58 sites.
incr count
set deeper [dict replace $template tap.ntap_side 0.80]
set limit  [max_stretch_sites $deeper $rules]
if {$limit == 58} {
    puts "ok    a deeper n-tap sets the limit"
} else {
    incr failures
    puts "FAIL  a deeper n-tap: $limit sites between taps, expected 58"
}

# ---- rows the check must pass ---------------------------------------------------

expect "tap, fa_1, tap"                 {tap fa_1 tap}                            pass
expect "59 sites of inv_1 and nand2_1 between taps" \
    [list tap {*}[repeat 11 inv_1] {*}[repeat 3 nand2_1] tap] pass

# ---- rows the check must refuse -------------------------------------------------

expect "60 sites of inv_1 between taps" [list tap {*}[repeat 15 inv_1] tap] \
    {60 sites of cells between tap_0 and tap_16}

expect "tap, fa_1, inv_1, tap (61 sites)" {tap fa_1 inv_1 tap} \
    {61 sites of cells between tap_0 and tap_3}
expect "61 sites of inv_1 and nand2_1" [list tap {*}[repeat 14 inv_1] nand2_1 tap] \
    {61 sites of cells}
expect "gap of one site"                {tap fa_1 {gap 1} tap}                    {gap of 0\.480 um between fa_1_1 and tap_2}
expect "overlap of one site"            {tap fa_1 {back 1} tap}                   {tap_2 overlaps fa_1_1 by 0\.480 um}
expect "row without a tap at its end"   {tap fa_1}                                {ends with fa_1_1, not a tap}
expect "row without a tap at its start" {fa_1 tap}                                {begins with fa_1_0, not a tap}

# ---- plans ----------------------------------------------------------------------

set sites [dict create a 57 b 4 c 59 d 61 e 60]
foreach {name names expected} {
    "fa_1 and inv_1 get a tap between them" {a b} {TAP a TAP b TAP}
    "59 sites stay one stretch"             {c}   {TAP c TAP}
    "15 inv_1 get a second tap"
        {b b b b b b b b b b b b b b b} {TAP b b b b b b b b b b b b b b TAP b TAP}
} {
    incr count
    set plan [plan_row $names $sites 5 $max_sites]
    if {$plan eq $expected} {
        puts "ok    plan: $name"
    } else {
        incr failures
        puts "FAIL  plan: $name: got $plan, expected $expected"
    }
}
incr count
if {[catch {plan_row {e} $sites 5 $max_sites} message] && [string match "*60 sites wide*" $message]} {
    puts "ok    plan: a 60-site cell is refused"
} else {
    incr failures
    puts "FAIL  plan: a 60-site cell was not refused"
}
incr count
if {[catch {plan_row {d} $sites 5 $max_sites} message] && [string match "*61 sites wide*" $message]} {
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

# ---- rule reader ----------------------------------------------------------------

expect_error "a missing rule table is refused" {
    max_stretch_sites $template [read_rules tests/cases/block/no_such_rules.toml]
} "*no_such_rules.toml*"

set garbled [edited_rules licon.7 "kit    = 0.12" "kit    = 0,12"]
expect_error "a garbled kit value is refused" {
    max_stretch_sites $template [read_rules $garbled]
} "*value not read: kit    = 0,12"
file delete $garbled

set unmargined [edited_rules licon.1 "margin = 0.0\n" ""]
expect_error "a rule without its margin is refused" {
    max_stretch_sites $template [read_rules $unmargined]
} "*rule without margin"
file delete $unmargined

set renamed [edited_rules licon.7 "\"licon.7\"" "\"licon.7a\""]
expect_error "a missing licon.7 is refused" {
    max_stretch_sites $template [read_rules $renamed]
} "*no rule licon.7"
file delete $renamed

if {$failures > 0} {
    error "test_rows: $failures of $count cases failed"
}
puts "test_rows: $count of $count cases passed"
