# VDDL rails and tap distance of the routed block, and the checks on small blocks of our own
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root block def_checks.tcl]
set routed [file join $root build block ts33_block.def]
set cases [file join $root tests cases]
set scratch [file join $root build test block]
file mkdir $scratch
set widths [defcheck::lef_widths [glob -directory [file join $root lef] *.lef]]
set case_widths [defcheck::lef_widths [lmap cell {ts33_tap ts33_inv_1} {file join $root lef $cell.lef}]]

proc case {name} {
    defcheck::read_def [file join $::cases $name.def]
}

# A case with one statement changed, written to the scratch folder
proc variant {name args} {
    set channel [open [file join $::cases vddl_short_stripe.def]]
    set text [read $channel]
    close $channel
    set path [file join $::scratch $name.def]
    set channel [open $path w]
    puts -nonewline $channel [string map $args $text]
    close $channel
    return $path
}

# routed block

test routed-vddl {every row of the routed block is filled and has a VDDL stripe over its rail} -body {
    defcheck::vddl_reach [defcheck::read_def $routed] $widths
} -result {}

test routed-taps {every cell of the routed block is within 18 um of a tap in its row} -body {
    lindex [defcheck::tap_distance [defcheck::read_def $routed] $widths 18.0] 2
} -result {}

# reading

test lef-widths {widths come from the SIZE of each macro} -body {
    list [dict get $case_widths ts33_tap] [dict get $case_widths ts33_inv_1] [dict size $case_widths]
} -result {1.920 1.920 2}

test lef-missing {a LEF that is not there is an error} -body {
    defcheck::lef_widths [file join $cases absent.lef]
} -returnCodes error -match glob -result {LEF * does not exist}

test read-rows {rows keep their origin, orientation and sites} -body {
    lmap row [dict get [case vddl_short_stripe] rows] {
        lmap key {name y orient sites} {dict get $row $key}
    }
} -result {{ROW_0 0.0 N 16} {ROW_1 7.56 FS 16} {ROW_2 15.12 N 16}}

test read-components {components keep master, status, origin and orientation} -body {
    lrange [dict get [case vddl_short_stripe] components] 2 3
} -result {{name cap_1_left master ts33_tap status FIXED x 0.0 y 7.56 orient FS} {name cap_1_right master ts33_tap status FIXED x 5.76 y 7.56 orient S}}

test read-stripes {only VDDL Metal2 wire segments become boxes, vias and Metal3 do not} -body {
    dict get [case vddl_short_stripe] vddl
} -result {{0.74 0.0 1.18 15.12} {6.5 0.0 6.94 15.12}}

test read-missing {a DEF that is not there is an error} -body {
    defcheck::read_def [file join $cases absent.def]
} -returnCodes error -match glob -result {DEF * does not exist}

test read-garbled {a COMPONENTS line that cannot be read is an error naming its line} -body {
    case components_garbled
} -returnCodes error -match glob -result {*components_garbled.def line 11: cannot read component: - inv_0 ts33_inv_1*}

test read-count {a component count that differs from the header is an error} -body {
    defcheck::read_def [variant count "COMPONENTS 12 ;" "COMPONENTS 13 ;"]
} -returnCodes error -match glob -result {*COMPONENTS says 13, but 12 are listed}

test read-unplaced {an unplaced component is an error} -body {
    defcheck::read_def [variant unplaced "+ PLACED ( 3840 7560 ) FS" "+ UNPLACED"]
} -returnCodes error -match glob -result {*component inv_1_b is UNPLACED, not PLACED or FIXED}

test read-no-specialnets {a DEF without SPECIALNETS is an error} -body {
    defcheck::read_def [variant no_specialnets "SPECIALNETS 1 ;" "NETS 1 ;" "END SPECIALNETS" "END NETS"]
} -returnCodes error -match glob -result {*: no SPECIALNETS}

test read-bad-row {a ROW with more than one site row is an error} -body {
    defcheck::read_def [variant tall_row "DO 16 BY 1 STEP 480 0" "DO 16 BY 2 STEP 480 7560"]
} -returnCodes error -match glob -result {*line 8: cannot read ROW: ROW ROW_0*}

# VDDL rails

test vddl-short-stripe {a stripe that stops one row short leaves that row's rail unreached} -body {
    defcheck::vddl_reach [case vddl_short_stripe] $case_widths
} -result {{ROW_2 {no VDDL Metal2 stripe over the rail}}}

test vddl-row-gap {a one-site gap breaks the rail of its row only} -body {
    defcheck::vddl_reach [case vddl_row_gap] $case_widths
} -result {{ROW_1 {gap from 3.84 to 4.32 um}}}

test vddl-overlap {two cells on the same sites are an overlap} -body {
    defcheck::vddl_reach [defcheck::read_def [variant overlap "( 3840 7560 ) FS" "( 3360 7560 ) FS"]] $case_widths
} -result {{ROW_1 {inv_1_b overlaps its left neighbour by 0.48 um}} {ROW_2 {no VDDL Metal2 stripe over the rail}}}

test vddl-undrawn {a master with no LEF stops the check} -body {
    defcheck::vddl_reach [case master_undrawn] $case_widths
} -returnCodes error -result {component odd_0: master ts33_undrawn has no LEF}

# tap distance

test taps-far {a cell 18.5 um from its nearest tap fails at 18 um} -body {
    defcheck::tap_distance [case tap_far] $case_widths 18.0
} -result {18.5 inv_0 {{inv_0 18.5}}}

test taps-near {a cell 17.5 um from its nearest tap passes at 18 um} -body {
    defcheck::tap_distance [case tap_near] $case_widths 18.0
} -result {17.5 inv_0 {}}

test taps-worst-second {the worst cell is found when it is listed second} -body {
    defcheck::tap_distance [case tap_pair_worst_second] $case_widths 18.0
} -result {18.5 beta {{beta 18.5}}}

test taps-worst-first {the worst cell is found when it is listed first} -body {
    defcheck::tap_distance [case tap_pair_worst_first] $case_widths 18.0
} -result {18.5 alpha {{alpha 18.5}}}

test taps-middle {the farthest point of a cell can lie inside it} -body {
    defcheck::tap_distance [case tap_middle] $case_widths 18.0
} -result {17.28 inv_0 {}}

test taps-none {a cell in a row without a tap is infinitely far} -body {
    defcheck::tap_distance [case tap_none] $case_widths 18.0
} -result {Inf inv_1 {{inv_1 Inf}}}

test taps-undrawn {a master with no LEF stops the check} -body {
    defcheck::tap_distance [case master_undrawn] $case_widths 18.0
} -returnCodes error -result {component odd_0: master ts33_undrawn has no LEF}

# command line

test command-fails {the command prints one line a check and exits 1 on a failing block} -body {
    catch {exec [info nameofexecutable] [file join $root block def_checks.tcl] \
        [file join $cases tap_far.def] {*}[glob -directory [file join $root lef] *.lef]} output options
    list [lrange [dict get $options -errorcode] 0 0] [lindex [dict get $options -errorcode] 2] \
        [lmap line [lrange [split $output \n] 0 1] {lrange $line 0 1}]
} -result {CHILDSTATUS 1 {{vddl_reach FAIL} {tap_distance FAIL}}}

cleanupTests
