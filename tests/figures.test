# Characterised figures against Liberty read back and against separate ngspice runs
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set scratch [file join $root build test figures]
file mkdir $scratch
set typical [char::corner $char::limits typ_1p2V_3p3V_25C]
set extracted [file join $char::build extracted ts33_inv_1.spice]

proc read_liberty {corner cell} {
    set path [file join $::char::build lib ts33_$corner.lib]
    return [exec python3 [file join $::root tests read_liberty.py] $path $cell]
}

# A deck of our own around the extracted cell as a subcircuit, with no .nodeset
proc own_deck {name corner lines} {
    set deck [list "* $name" {*}[char::model_lines $corner] ".include $::extracted" \
        "vvddh VDDH 0 {vdd}" "vvddl VDDL 0 {vddl}" "vvss VSS 0 0" \
        "xdut A Y VDDH VDDL VSS ts33_inv_1" {*}$lines .end]
    set folder [file join $::scratch $name]
    char::write_deck $folder $name.sp $deck
    return [char::run_ngspice $folder $name.sp]
}

proc within {measured reference percent} {
    expr {abs($measured - $reference) <= $percent / 100.0 * abs($reference)}
}

# Liberty read back with liberty-parser

foreach corner {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C} {
    test liberty-inverter-$corner {the inverter reads back with its area and pins} -body {
        set cell [read_liberty $corner ts33_inv_1]
        list [dict get $cell area] [dict get $cell pins] [expr {[llength [dict get $cell leakage]] / 2}]
    } -result [list [char::lef_area [file join $char::build lef ts33_inv_1.lef] ts33_inv_1] {A input Y output} 2]

    test liberty-tap-$corner {the tap reads back with its area and no signal pin} -body {
        set cell [read_liberty $corner ts33_tap]
        list [dict get $cell area] [dict get $cell pins]
    } -result [list [char::lef_area [file join $char::build lef ts33_tap.lef] ts33_tap] {}]

    test liberty-worst-leakage-$corner {cell_leakage_power is the worst state's total} -body {
        set cell [read_liberty $corner ts33_inv_1]
        set worst [tcl::mathfunc::max {*}[dict values [dict get $cell leakage]]]
        within [dict get $cell cell_leakage_power] $worst 0.01
    } -result 1
}

# Sense and edges: one grid point of the characteriser against a deck of our own

test sense-simulation {a rising A gives Liberty's falling Y, a falling A its rising Y} -body {
    set saved $char::families
    char::family hv_gate {0.2} {0.005}
    set netlist [char::read_netlist $extracted ts33_inv_1]
    set figures [char::arc_job [file join $scratch sense_arc] ts33_inv_1 $typical A {} $netlist]
    set char::families $saved

    set ramp [char::ramp 0.2]
    set log [own_deck sense_own $typical [list \
        "va A 0 pwl(0 0 2n 0 [expr {2 + $ramp}]n 3.3 10n 3.3 [expr {10 + $ramp}]n 0)" "cy Y 0 5f" \
        .control "set num_threads=1" {*}[char::tran_lines 1p 20n] \
        "meas tran a_rise trig v(A) val=1.65 rise=1 targ v(Y) val=1.65 fall=1" {echo "result a_rise $&a_rise"} \
        "meas tran a_fall trig v(A) val=1.65 fall=1 targ v(Y) val=1.65 rise=1" {echo "result a_fall $&a_fall"} \
        .endc]]
    set own [char::parse_results $log {a_rise a_fall}]
    list [within [dict get $figures Y fall delay 0_0] [expr {[dict get $own a_rise] * 1e9}] 1] \
         [within [dict get $figures Y rise delay 0_0] [expr {[dict get $own a_fall] * 1e9}] 1]
} -result {1 1}

test sense-distinct {the two edges differ by far more than the sense test's 1%} -body {
    set cell [read_liberty typ_1p2V_3p3V_25C ts33_inv_1]
    set rise [lindex [dict get $cell Y/cell_rise] 1 1]
    set fall [lindex [dict get $cell Y/cell_fall] 1 1]
    expr {abs($rise - $fall) / $fall > 0.1}
} -result 1

cleanupTests
