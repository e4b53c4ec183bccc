# Lowest VDDL from signoff's bisection against a DC transfer curve of our own
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char char.tcl]
set scratch [file join $root build test lowest_vddl]
set values [file join $root build signoff ts33 spec values.csv]
set corner [char::corner $char::limits typ_1p2V_3p3V_25C]
# one step of the bench's eight-step bisection from 0.2 V to the corner's VDDL
set step [expr {([dict get $corner vddl] - 0.2) / 256.0}]

proc reported {row} {
    set found {}
    foreach line [split [char::read_file $::values "signoff's bench figures"] \n] {
        lassign [split $line ,] name where value unit netlist
        if {$name eq $row && $where eq [dict get $::corner name] && $netlist eq "layout"} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "signoff's figures hold [llength $found] values of $row at [dict get $::corner name]"
    }
    if {![string is double -strict [lindex $found 0]]} {
        error "signoff's $row at [dict get $::corner name] is '[lindex $found 0]', not a number"
    }
    return [lindex $found 0]
}

# the A-low state of each bistable core, for the first operating point
set start {ts33_lsup_cc_1 {outb VDDH out VSS ab VDDL X VSS} ts33_lsup_se_1 {}}

# X at A = 0 and at A = VDDL, as shares of VDDH, from A ramped up over 2 us. The ramp is
# a hundred times slower than the bench's 20 ns, so it traces the DC transfer curve, and
# the latch's flip is integrated in time where a .dc sweep needed gmin stepping.
proc transfer {cell vddl} {
    set netlist [char::read_netlist [file join $::char::build extracted $cell.spice] $cell]
    set vdd [dict get $::corner vdd]
    set volts [dict create VDDH $vdd VDDL $vddl VSS 0]
    set nodesets [lmap {node supply} [dict get $::start $cell] {
        string cat ".nodeset v($node)=" [dict get $volts $supply]
    }]
    set lines [list "* $cell DC transfer at VDDL $vddl" {*}[char::model_lines $::corner] \
        "vvddh VDDH 0 $vdd" "vvddl VDDL 0 $vddl" "vvss VSS 0 0" \
        "va A 0 pwl(0 0 100n 0 2.1u $vddl 3u $vddl)" {*}$nodesets \
        {*}[dict get $netlist body] .control "set num_threads=1" {*}[char::tran_lines 1n 3u] \
        "meas tran x_low find v(X) at=90n" "meas tran x_high find v(X) at=3u" \
        "let low = x_low / $vdd" "let high = x_high / $vdd" \
        {echo "result low $&low"} {echo "result high $&high"} .endc .end]
    set folder [file join $::scratch $cell-[format %.4f $vddl]]
    char::write_deck $folder transfer.sp $lines
    return [char::parse_results [char::run_ngspice $folder transfer.sp] {low high}]
}

proc converts {shares} {
    expr {[dict get $shares low] <= 0.1 && [dict get $shares high] >= 0.9}
}

foreach {cell row} {ts33_lsup_cc_1 lowest_vddl_cc ts33_lsup_se_1 lowest_vddl_se} {
    test $row-converts "$cell converts in DC at the reported lowest VDDL" -body {
        converts [transfer $cell [reported $row]]
    } -result 1

    test $row-step-below "$cell fails in DC one bisection step below it" -body {
        converts [transfer $cell [expr {[reported $row] - $step}]]
    } -result 0
}

test reported-missing {a figure that signoff did not give fails} -body {
    reported lowest_vddl_absent
} -returnCodes error -match glob -result "signoff's figures hold 0 values*"

test reported-garbled {a figure that is not a number fails} -body {
    set saved $::values
    set ::values [file join $::root tests cases values_garbled.csv]
    set failed [catch {reported lowest_vddl_cc} message]
    set ::values $saved
    list $failed $message
} -result {1 {signoff's lowest_vddl_cc at typ_1p2V_3p3V_25C is '0.67 V', not a number}}

cleanupTests
