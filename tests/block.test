# VDDL rails and tap distance of the routed block, and the checks on small blocks of our own
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root block def_checks.tcl]
set routed [file join $root build block ts33_block]
set cases [file join $root tests cases]
set scratch [file join $root build test block]
file delete -force $scratch
file mkdir $scratch
set tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set case_lefs [list $tech [file join $root lef ts33.lef]]
set routed_lefs [list $tech [file join $root build lef ts33.lef]]

set channel [open [file join $cases vddl_short_stripe.def]]
set short_stripe [read $channel]
close $channel

proc scratch_case {name text} {
    set channel [open [file join $::scratch $name.def] w]
    puts -nonewline $channel $text
    close $channel
}

# The short-stripe case with one statement changed
proc variant {name args} {
    scratch_case $name [string map $args $::short_stripe]
}

# Tests whose body runs in OpenROAD. One OpenROAD runs every body, each on
# blocks of its own, and each test is judged by its own body's outcome.
set remote {}
proc remote_test {name description body args} {
    lappend ::remote [list $name $description $body $args]
}

# reading

remote_test lef-read {the kit's technology LEF and the library LEF are read} {
    defcheck::read_lefs $case_lefs
} -result {}

remote_test lef-missing {a LEF that is not there is an error} {
    defcheck::read_lefs [list $cases/absent.lef]
} -returnCodes error -match glob -result {LEF * does not exist}

remote_test read-rows {rows keep their origin and length} {
    dict get [defcheck::load $cases/vddl_short_stripe.def] rows
} -result {{ROW_0 0 0 7680} {ROW_1 7560 0 7680} {ROW_2 15120 0 7680}}

remote_test read-cells {cells keep their master, row and extent, whose width is the LEF's} {
    lrange [dict get [defcheck::load $cases/vddl_short_stripe.def] cells] 2 3
} -result {{cap_1_left ts33_tap 7560 0 1920} {cap_1_right ts33_tap 7560 5760 7680}}

remote_test read-stripes {only VDDL Metal2 wires become boxes, vias and Metal3 do not} {
    dict get [defcheck::load $cases/vddl_short_stripe.def] stripes
} -result {{740 0 1180 15120} {6500 0 6940 15120}}

remote_test read-missing {a DEF that is not there is an error} {
    defcheck::load $cases/absent.def
} -returnCodes error -match glob -result {DEF * does not exist}

remote_test read-odb-missing {an .odb that is not there is an error} {
    defcheck::load $cases/absent.odb
} -returnCodes error -match glob -result {ODB * does not exist}

set channel [open [file join $scratch garbled.odb] w]
puts $channel "not a database"
close $channel
remote_test read-odb-garbled {an .odb that is not a database is an error} {
    defcheck::load $scratch/garbled.odb
} -returnCodes error -match glob -result {ODB *garbled.odb: *not an OpenDB Database}

remote_test read-odb-lefs {an .odb with LEFs is refused before anything is read} {
    defcheck::check $routed.odb [list $tech]
} -match glob -result {1 {{vddl_reach    cannot run: ODB *holds its own LEFs*} {tap_distance  cannot run: ODB *}}}

remote_test read-garbled {a COMPONENTS line that cannot be read is an error naming its line} {
    defcheck::load $cases/components_garbled.def
} -returnCodes error -match glob -result {DEF *components_garbled.def: *components_garbled.def at line 11, on token )*}

remote_test read-undrawn {a master with no LEF is an error naming the component} {
    defcheck::load $cases/master_undrawn.def
} -returnCodes error -match glob -result {DEF *master_undrawn.def: unknown library cell referenced (ts33_undrawn) for instance (odd_0)}

variant count "COMPONENTS 12 ;" "COMPONENTS 13 ;"
remote_test read-count {a component count that differs from the header is an error} {
    defcheck::load $scratch/count.def
} -returnCodes error -match glob -result {DEF *count.def: COMPONENTS says 13, but 12 are listed}

variant no_units "UNITS DISTANCE MICRONS 1000 ;" ""
remote_test read-no-units {a DEF without UNITS is an error} {
    defcheck::load $scratch/no_units.def
} -returnCodes error -match glob -result {DEF *no_units.def: no UNITS DISTANCE MICRONS}

variant unplaced "+ PLACED ( 3840 7560 ) FS" "+ UNPLACED"
remote_test read-unplaced {an unplaced component is an error} {
    defcheck::load $scratch/unplaced.def
} -returnCodes error -match glob -result {DEF *unplaced.def: component inv_1_b is UNPLACED, not PLACED or FIXED}

variant rotated "( 1920 0 ) N" "( 1920 0 ) E"
remote_test read-rotated {a rotated component is an error} {
    defcheck::load $scratch/rotated.def
} -returnCodes error -match glob -result {DEF *rotated.def: component inv_0_a is rotated (R270)*}

variant tall_row "DO 16 BY 1 STEP 480 0" "DO 16 BY 2 STEP 480 7560"
remote_test read-bad-row {a ROW with more than one site row is an error naming its line} {
    defcheck::load $scratch/tall_row.def
} -returnCodes error -match glob -result {DEF *tall_row.def: *tall_row.def at line 8, *}

variant vertical_row "DO 16 BY 1 STEP 480 0" "DO 1 BY 16 STEP 0 480"
remote_test read-vertical-row {a vertical ROW is an error} {
    defcheck::load $scratch/vertical_row.def
} -returnCodes error -match glob -result {DEF *vertical_row.def: row ROW_0 is vertical}

scratch_case no_rows [regsub -all {ROW ROW[^\n]*\n} $short_stripe {}]
remote_test read-no-rows {a DEF without rows is an error} {
    defcheck::load $scratch/no_rows.def
} -returnCodes error -match glob -result {DEF *no_rows.def: no ROW}

scratch_case cut [string range $short_stripe 0 [string first inv_0_b $short_stripe]]
remote_test read-cut {a DEF cut off inside COMPONENTS is an error} {
    defcheck::load $scratch/cut.def
} -returnCodes error -match glob -result {DEF *cut.def: *Incomplete def file*}

remote_test check-truncated {a DEF cut off after SPECIALNETS fails both checks} {
    defcheck::check $cases/def_truncated.def
} -match glob -result {1 {{vddl_reach    cannot run: DEF *def_truncated.def: *Incomplete def file*} {tap_distance  cannot run: DEF *def_truncated.def: *Incomplete def file*}}}

remote_test check-unended {a DEF with every section but no END DESIGN fails both checks} {
    defcheck::check $cases/def_unended.def
} -match glob -result {1 {{vddl_reach    cannot run: DEF *def_unended.def: *Incomplete def file*} {tap_distance  cannot run: DEF *def_unended.def: *Incomplete def file*}}}

# routed block

remote_test routed-vddl {every row of the routed block is filled and has a VDDL stripe over its rail} {
    defcheck::vddl_reach [defcheck::load $routed.odb]
} -result {}

remote_test routed-taps {every cell of the routed block is within 18 um of a tap in its row} {
    lindex [defcheck::tap_distance [defcheck::load $routed.odb] 18.0] 2
} -result {}

# VDDL rails

remote_test vddl-short-stripe {a stripe that stops one row short leaves that row's rail unreached} {
    defcheck::vddl_reach [defcheck::load $cases/vddl_short_stripe.def]
} -result {{ROW_2 {no VDDL Metal2 stripe over the rail at either end}}}

remote_test vddl-row-gap {a one-site gap breaks the rail of its row only} {
    defcheck::vddl_reach [defcheck::load $cases/vddl_row_gap.def]
} -result {{ROW_1 {gap from 3.84 to 4.32 um}}}

variant overlap "( 3840 7560 ) FS" "( 3360 7560 ) FS"
remote_test vddl-overlap {two cells on the same sites are an overlap} {
    defcheck::vddl_reach [defcheck::load $scratch/overlap.def]
} -result {{ROW_1 {inv_1_b overlaps its left neighbour by 0.48 um}} {ROW_2 {no VDDL Metal2 stripe over the rail at either end}}}

remote_test vddl-none {a block whose only special net is VDDH fails the rail check} {
    defcheck::check $cases/vddl_none.def
} -result {1 {{vddl_reach    FAIL  1 of 1 rows broken or not reached, first ROW_0: no special net VDDL} {tap_distance  pass  worst 0.96 um at inv_0, limit 18.0 um}}}

scratch_case no_specialnets [regsub {SPECIALNETS.*END SPECIALNETS\n} $short_stripe {}]
remote_test vddl-no-specialnets {a DEF without SPECIALNETS has no VDDL net, so no row is reached} {
    defcheck::vddl_reach [defcheck::load $scratch/no_specialnets.def]
} -result {{ROW_0 {no special net VDDL}} {ROW_1 {no special net VDDL}} {ROW_2 {no special net VDDL}}}

set left_stripe "+ ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 15120 )"
set right_stripe "\n      NEW Metal2 440 + SHAPE STRIPE ( 6720 0 ) ( 6720 15120 )"
variant both_whole "( 960 15120 )" "( 960 22680 )" "( 6720 15120 )" "( 6720 22680 )"
remote_test vddl-both-ends {stripes over both end-cap columns from the bottom to the top reach every row at both ends} {
    defcheck::vddl_reach [defcheck::load $scratch/both_whole.def]
} -result {}

variant left_only "( 960 15120 )" "( 960 22680 )" $right_stripe ""
remote_test vddl-left-only {a stripe over the left end caps only leaves every row unreached at its right end} {
    defcheck::vddl_reach [defcheck::load $scratch/left_only.def]
} -result {{ROW_0 {no VDDL Metal2 stripe over the rail at its right end}} {ROW_1 {no VDDL Metal2 stripe over the rail at its right end}} {ROW_2 {no VDDL Metal2 stripe over the rail at its right end}}}

variant right_only "$left_stripe$right_stripe" "+ ROUTED Metal2 440 + SHAPE STRIPE ( 6720 0 ) ( 6720 22680 )"
remote_test vddl-right-only {a stripe over the right end caps only leaves every row unreached at its left end} {
    defcheck::vddl_reach [defcheck::load $scratch/right_only.def]
} -result {{ROW_0 {no VDDL Metal2 stripe over the rail at its left end}} {ROW_1 {no VDDL Metal2 stripe over the rail at its left end}} {ROW_2 {no VDDL Metal2 stripe over the rail at its left end}}}

variant right_short "( 960 15120 )" "( 960 22680 )"
remote_test vddl-right-short {a right stripe that stops one row short leaves that row unreached at its right end} {
    defcheck::vddl_reach [defcheck::load $scratch/right_short.def]
} -result {{ROW_2 {no VDDL Metal2 stripe over the rail at its right end}}}

variant left_short "( 6720 15120 )" "( 6720 22680 )"
remote_test vddl-left-short {a left stripe that stops one row short leaves that row unreached at its left end} {
    defcheck::vddl_reach [defcheck::load $scratch/left_short.def]
} -result {{ROW_2 {no VDDL Metal2 stripe over the rail at its left end}}}

variant inner "( 960 0 ) ( 960 15120 )" "( 2880 0 ) ( 2880 22680 )" "( 6720 0 ) ( 6720 15120 )" "( 4800 0 ) ( 4800 22680 )"
remote_test vddl-inner {stripes over the inner cells but not the end caps reach no row at either end} {
    defcheck::vddl_reach [defcheck::load $scratch/inner.def]
} -result {{ROW_0 {no VDDL Metal2 stripe over the rail at either end}} {ROW_1 {no VDDL Metal2 stripe over the rail at either end}} {ROW_2 {no VDDL Metal2 stripe over the rail at either end}}}

remote_test vddl-one-end {the flow of b11ee34 at a core 69.60 um wide feeds every row from its left end only} {
    defcheck::vddl_reach [defcheck::load $cases/vddl_one_end.def]
} -result [lmap row {0 1 2 3 4 5 6} {list ROW_$row {no VDDL Metal2 stripe over the rail at its right end}}]

remote_test check-one-end {the block fed from one end fails the rail check naming the end, and passes the tap check} {
    defcheck::check $cases/vddl_one_end.def
} -match glob -result {1 {{vddl_reach    FAIL  7 of 7 rows broken or not reached, first ROW_0: no VDDL Metal2 stripe over the rail at its right end} {tap_distance  pass  *}}}

# tap distance

remote_test taps-far {a cell 18.5 um from its nearest tap fails at 18 um} {
    defcheck::tap_distance [defcheck::load $cases/tap_far.def] 18.0
} -result {18.5 inv_0 {{inv_0 18.5}}}

remote_test taps-exact {a cell exactly 18.0 um from its nearest tap passes at 18 um} {
    defcheck::tap_distance [defcheck::load $cases/tap_exact.def] 18.0
} -result {18.0 inv_0 {}}

remote_test taps-near {a cell 17.5 um from its nearest tap passes at 18 um} {
    defcheck::tap_distance [defcheck::load $cases/tap_near.def] 18.0
} -result {17.5 inv_0 {}}

remote_test taps-worst-second {the worst cell is found when it is listed second} {
    defcheck::tap_distance [defcheck::load $cases/tap_pair_worst_second.def] 18.0
} -result {18.5 beta {{beta 18.5}}}

remote_test taps-worst-first {the worst cell is found when it is listed first} {
    defcheck::tap_distance [defcheck::load $cases/tap_pair_worst_first.def] 18.0
} -result {18.5 alpha {{alpha 18.5}}}

remote_test taps-middle {the farthest point of a cell can lie inside it} {
    defcheck::tap_distance [defcheck::load $cases/tap_middle.def] 18.0
} -result {17.28 inv_0 {}}

remote_test taps-none {a cell in a row without a tap is infinitely far} {
    defcheck::tap_distance [defcheck::load $cases/tap_none.def] 18.0
} -result {Inf inv_1 {{inv_1 Inf}}}

remote_test taps-empty {a block with no components fails both checks} {
    defcheck::check $cases/block_empty.def
} -result {1 {{vddl_reach    FAIL  2 of 2 rows broken or not reached, first ROW_0: gap from 0.00 to 5.76 um} {tap_distance  FAIL  no cell other than ts33_tap and fill in the block}}}

remote_test taps-fill-only {a whole row of taps and fill has nothing to measure and fails the tap check} {
    defcheck::check $cases/taps_fill_only.def
} -result {1 {{vddl_reach    pass  1 of 1 rows whole and reached by a stripe at both ends} {tap_distance  FAIL  no cell other than ts33_tap and fill in the block}}}

# one OpenROAD for every remote test
set results [file join $scratch results.tcl]
set channel [open [file join $scratch remote.tcl] w]
puts $channel [list namespace eval defcheck {variable sourced 1}]
puts $channel [list source $script]
foreach name {routed cases scratch tech case_lefs results} {
    puts $channel [list set $name [set $name]]
}
puts $channel [list set bodies [lmap entry $remote {lrange $entry 0 2}]]
puts $channel {
    set channel [open $results w]
    foreach entry $bodies {
        lassign $entry name - body
        set code [catch $body result]
        puts $channel [list $name $code $result]
    }
    close $channel
}
close $channel
catch {exec openroad -exit -no_init -no_splash [file join $scratch remote.tcl] 2>@1} remote_log
set outcomes [dict create]
if {[file exists $results]} {
    set channel [open $results]
    catch {
        foreach {name code result} [read $channel] {
            dict set outcomes $name [list $code $result]
        }
    }
    close $channel
}

proc outcome {name} {
    if {![dict exists $::outcomes $name]} {
        error "OpenROAD gave no outcome for $name: $::remote_log"
    }
    lassign [dict get $::outcomes $name] code result
    return -code $code $result
}

foreach entry $remote {
    lassign $entry name description - options
    test $name $description -body [list outcome $name] {*}$options
}

# command line

# The command's exit status and output lines, with BLOCK and LEFS set only
# when given
proc command {block lefs} {
    set saved [array get ::env]
    unset -nocomplain ::env(BLOCK) ::env(LEFS)
    if {$block ne ""} {
        set ::env(BLOCK) $block
    }
    if {$lefs ne ""} {
        set ::env(LEFS) $lefs
    }
    set failed [catch {exec openroad -exit -no_init -no_splash $::script 2>@1} output options]
    unset -nocomplain ::env(BLOCK) ::env(LEFS)
    array set ::env $saved
    set status 0
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [split $output \n]
}

test command-routed {the routed DEF, read with the flow's LEFs, passes both checks and exits 0} -body {
    command $routed.def $routed_lefs
} -match glob -result {0 {{vddl_reach    pass  *} {tap_distance  pass  *}}}

test command-fails {the command prints one line a check and exits 1 on a failing block} -body {
    command $cases/tap_far.def $case_lefs
} -result {1 {{vddl_reach    FAIL  1 of 1 rows broken or not reached, first ROW_0: gap from 1.92 to 18.50 um} {tap_distance  FAIL  worst 18.50 um at inv_0, limit 18.0 um, 1 past it}}}

test command-no-tech {a DEF given without LEFs cannot be checked, and the command exits 1} -body {
    command $cases/tap_near.def {}
} -match glob -result {1 {{vddl_reach    cannot run: DEF *tap_near.def: no technology LEF was read} {tap_distance  cannot run: *}}}

test command-usage {without BLOCK the command prints its usage and exits 1} -body {
    command {} {}
} -match glob -result {1 {{usage: BLOCK=ODB, *}}}

cleanupTests
