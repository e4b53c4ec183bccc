# Repair in passes and the limits on the extracted routes, on blocks of our own
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set flow [file join $root block flow.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test repair runs]
set slow [file join $root build lib ts33_slow_1p08V_3p0V_125C.lib]
cd $root
file delete -force $scratch
file mkdir $scratch
namespace eval block {variable sourced 1}
source $flow
source [file join $root tests openroad.tcl]

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The flow on settings up to global routing, where body runs instead and the flow
# stops. The lines of repair come between a count of the nets over a limit before
# repair and the pairs it returned, and the last line is the outcome, "placed" when
# body ends normally.
proc placed {name settings body} {
    set script [scratch_file $name.tcl [join [list \
        [list namespace eval block {variable sourced 1}] \
        [list source $::flow] \
        {rename block::repair block::repair_in_flow} \
        {proc block::repair {liberty vddl_nets scratch} {
            estimate_parasitics -placement
            set nets [lsort -unique [lmap violation [block::violations $scratch] {lindex $violation 4}]]
            puts "over: [llength $nets] nets before repair"
            set pairs [block::repair_in_flow $liberty $vddl_nets $scratch]
            puts "pairs: $pairs"
            return $pairs
        }} \
        [list proc block::route_global {} "$body\nerror placed"] \
        "catch {block::run \[block::settings [list $settings]\]} message" \
        {puts "outcome: $message"}] \n]]
    catch {exec openroad -exit -no_init -no_splash $script 2>@1} output
    lsearch -all -inline -regexp [split $output \n] {^(over|repair|pairs|outcome):}
}

# Runs body in an OpenROAD with the flow's procedures, a routed database and the
# Liberty and SDC of the flow read, and returns the body's outcome
proc on_routed {name database sdc body} {
    set results [file join $::scratch $name.result]
    set script [scratch_file $name.tcl [join [list \
        [list namespace eval block {variable sourced 1}] \
        [list source $::flow] \
        [list set scratch [file join $::scratch $name limits.rpt]] \
        [list file mkdir [file join $::scratch $name]] \
        [list set body $body] \
        [list set setup [join [list \
            [list read_db $database] \
            [list read_liberty $::slow] \
            [list read_liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib]] \
            [list read_sdc $sdc] \
            {set_wire_rc -signal -layers {Metal2 Metal3}}] \n]] \
        {set code [catch {eval $setup; eval $body} result]} \
        "set channel \[open [list $results] w\]" \
        {puts $channel [list $code $result]} \
        {close $channel}] \n]]
    catch {exec openroad -exit -no_init -no_splash $script 2>@1} log
    if {![file exists $results]} {
        error "OpenROAD gave no outcome for $name: $log"
    }
    lassign [char::read_file $results] code result
    return -code $code $result
}

# The ISO pins that each net feeds in a written netlist, as a sorted list of counts
proc iso_counts {netlist nets} {
    set text [char::read_file $netlist]
    lsort -integer [lmap net $nets {llength [regexp -all -inline "\\.ISO\\($net\\)" $text]}]
}

# SPEF

set spef {*SPEF "ieee 1481-1999"
*DESIGN "lanes"
*C_UNIT 1 PF

*NAME_MAP
*4 in[0]
*12 iso

*D_NET *4 0.00258355
*CONN
*P in[0] I
*I *40:A I *D ts33_isolo_1
*END

*D_NET *12 0.00916022
*CONN
*P iso I
*I *60:ISO I *D ts33_isolo_1
*CAP
1 iso 0.00182739
2 *12:9 out[0] 0
*END

*D_NET shifted\[0\] 0.0031
*CONN
*END
}

test spef-nets {the nets of a SPEF come by the names of its name map, with their totals} -body {
    join [block::spef_nets [scratch_file names.spef $spef]]
} -result {in[0] 0.00258355 iso 0.00916022 shifted[0] 0.0031}

test spef-garbled {a net whose total is not a number is an error naming its line} -body {
    block::spef_nets [scratch_file garbled.spef [string map {0.00916022 O.00916022} $spef]]
} -returnCodes error -match glob -result {SPEF */garbled.spef line 15 cannot be read: '\*D_NET \*12 O.00916022'}

test spef-absent {a SPEF that is not there is an error} -body {
    block::spef_nets [file join $scratch absent.spef]
} -returnCodes error -match glob -result {no SPEF at */absent.spef}

test spef-all {a SPEF that holds every net named passes} -body {
    dict size [block::check_spef [scratch_file all.spef $spef] {iso in[0]}]
} -result 3

test spef-left-out {a net left out of the SPEF fails, naming it} -body {
    block::check_spef [scratch_file left_out.spef $spef] {iso in[0] in[1]}
} -returnCodes error -match glob -result {net in\[1\] is not in */left_out.spef}

test spef-no-net {a SPEF without a net fails} -body {
    block::check_spef [scratch_file no_net.spef [string range $spef 0 [string first *D_NET $spef]-1]] {}
} -returnCodes error -match glob -result {no net extracted into */no_net.spef}

test annotation-counts {both counts of report_parasitic_annotation are read} -body {
    block::parse_annotation "Found 0 unannotated drivers.\nFound 2 partially unannotated drivers.\n"
} -result {0 2}

test annotation-garbled {a report without its second count is an error} -body {
    block::parse_annotation "Found 3 unannotated drivers.\n"
} -returnCodes error -result {report_parasitic_annotation cannot be read: 'Found 3 unannotated drivers.'}

test parse-met {rows that meet their limit are read and left out} -body {
    block::parse_violations "max capacitance\n\nPin Limit Cap Slack\n----\niso 0.1601 0.1603 -0.0002 (VIOLATED)\n\nshift_3/X 0.0950 0.0075 0.0875 (MET)\n"
} -result {{capacitance iso 0.1601 0.1603}}

test routed-no-rules {a missing rules file fails the routed check} -body {
    block::check_routed_limits [file join $scratch limits.rpt] [file join $scratch absent.rules]
} -returnCodes error -match glob -result {limits after routing: no OpenRCX rules at */absent.rules}

# repair

# Hand calculation: iso drives 128 ISO pins of 9.31017 fF. A group holds at most half
# of ts33_inv_2's 0.3568 pF, which is 19 pins, so 128 pins make six groups of 19 and
# one of 14. Unsplit, iso's edge of about 10 ns puts each clamp's output over 1.5 ns
# too, and one pass over every net over a limit split those 128 nets as well.
test repair-iso {128 clamps on iso: only iso is split, in one pass, and the clamps' outputs wait and pass} -body {
    set netlist [file join $scratch iso.v]
    set lines [placed iso $cases/block_iso.cfg [list write_verilog $netlist]]
    set text [char::read_file $netlist]
    list $lines [iso_counts $netlist [lmap pair {1 2 3 4 5 6 7} {list repair_$pair}]] \
        [llength [regexp -all -inline {invert_\d+ \(\.A\(repair_} $text]]
} -result {{{over: 129 nets before repair} {repair: pass 1 splits iso into 7 pairs} {pairs: 7} {outcome: placed}} {14 19 19 19 19 19 19} 0}

# In two rows the 7 pairs of the first pass stretch iso over the whole core, and iso
# is over max_transition again. Their 7 inputs of 10.6178 fF fit one group, so the
# second pass puts one pair between iso and the seven.
test repair-two-passes {the same lanes in two rows take a second pass on iso} -body {
    set netlist [file join $scratch iso_two_rows.v]
    set lines [placed iso_two_rows $cases/block_iso_two_rows.cfg [list write_verilog $netlist]]
    set text [expr {[file exists $netlist] ? [char::read_file $netlist] : ""}]
    list $lines [llength [regexp -all -inline {\.A\(iso\)} $text]] \
        [llength [regexp -all -inline {repair_\d+_a \(\.A\(repair_8\)} $text]]
} -result {{{over: 129 nets before repair} {repair: pass 1 splits iso into 7 pairs} {repair: pass 2 splits iso into 1 pair} {pairs: 8} {outcome: placed}} 1 7}

# repair_stuck.sdc gives iso a limit of 5 fF, below one pair's input of 10.6 fF, so
# every pass puts one more pair in front of the last
test repair-pass-limit {a net that no split mends stops the flow after eight passes, naming it} -body {
    run_flow $cases/repair_stuck.cfg
} -match glob -result {1 {{block: repair: after 8 passes, net iso: max_capacitance at iso is * pF, limit 0.0050 pF}}}

# limits after routing

set narrow [run_flow $cases/block_iso_narrow.cfg]
set narrow_out [file join $scratch iso_narrow]

test routed-narrow {15 clamps on iso in a narrow core route and pass the routed check} -body {
    set narrow
} -result {0 {{block: 4 rows of 180 sites, 45 netlist instances at 75.0% of the core} {block: 0 ts33_inv_2 pairs from repair, 15 nets to VDDL-related pins left as drawn}}}

# iso is at 0.1707 pF after placement and 0.1732 pF after global routing, within
# ts33_inv_1's 0.1777 pF, and at 0.1851 pF once extracted
test routed-wide {the same in a wide core pass the estimates and fail once extracted, naming iso} -body {
    run_flow $cases/block_iso_wide.cfg
} -match glob -result {1 {{block: limits after routing: 1 violations, first net iso: max_capacitance at iso is 0.18* pF, limit 0.1777 pF}}}

test routed-used {OpenSTA takes iso's wire from the SPEF, not from the estimate} -body {
    on_routed used [file join $narrow_out block_iso_wide.odb] $cases/block_bus.sdc {
        proc wire {} {
            report_net -digits 6 iso > $::scratch
            regexp -line {^ Wire capacitance: ([0-9.]+)} [char::read_file $::scratch] -> value
            return $value
        }
        estimate_parasitics -placement
        set estimated [wire]
        block::check_routed_limits $scratch
        set extracted [dict get [block::spef_nets [file join [file dirname $scratch] routed.spef]] iso]
        list [expr {abs([wire] - $extracted) < 1e-6}] [expr {abs($estimated - $extracted) > 1e-4}]
    }
} -result {1 1}

# A limit that the SDC sets on a port holds besides its driving cell's, and here it is
# the tighter one
test routed-just-past {a limit on iso just below its extracted capacitance fails the routed check, and one just above passes} -body {
    on_routed just_past [file join $narrow_out block_iso_wide.odb] $cases/block_bus.sdc {
        block::check_routed_limits $scratch
        report_net -digits 6 iso > $scratch
        regexp -line {^ Total capacitance: [0-9.]+-([0-9.]+)$} [char::read_file $scratch] -> extracted
        set outcomes {}
        foreach step {-0.0002 0.0002} {
            set_max_capacitance [expr {$extracted + $step}] [get_ports iso]
            lappend outcomes [list [catch {block::check_routed_limits $scratch} message] $message]
        }
        set outcomes
    }
} -match glob -result {{1 {limits after routing: 1 violations, first net iso: max_capacitance at iso is 0.1603 pF, limit 0.1601 pF}} {0 {}}}

test routed-garbled-rules {rules that OpenRCX cannot read fail the routed check} -body {
    on_routed garbled_rules [file join $narrow_out block_iso_wide.odb] $cases/block_bus.sdc {
        set rules [file join [file dirname $scratch] garbled.rules]
        char::write_file $rules "Extraction Rules for OpenRCX\n\nDIAGMODEL ON\n\nLayerCount seven\n"
        block::check_routed_limits $scratch $rules
    }
} -returnCodes error -result {limits after routing: extraction failed: No RC model read from the extraction model! Ensure the right extRules file is used!}

test routed-unrouted {a placed block without routes fails the routed check} -body {
    placed unrouted $cases/block_iso_wide.cfg [list block::check_routed_limits [file join $scratch unrouted.rpt]]
} -match glob -result {{over: 0 nets before repair} {pairs: 0} {outcome: limits after routing: extraction failed: no SPEF at */routed.spef}}

cleanupTests
