# Characteriser: corner table, ngspice results, limits, picks and figures
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test char]
file mkdir $scratch

proc case {name} {
    return [file join $::cases $name]
}

# corner table

test corners-read {both corners with their vddl} -body {
    lmap corner [char::corners [case limits_good.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vddl]
    }
} -result {{typ_1p2V_3p3V_25C tt 1.2} {slow_1p08V_3p0V_125C ss 1.08}}

test corners-project {the project's own limits file reads} -body {
    llength [char::corners $char::limits]
} -result 2

test corners-missing-corner {a table without the slow corner fails} -body {
    char::corners [case limits_typical_only.toml]
} -returnCodes error -match glob -result "*no corner at process ss"

test corners-missing-parameter {a corner without vddl fails} -body {
    char::corners [case limits_no_vddl.toml]
} -returnCodes error -match glob -result "*slow_1p08V_3p0V_125C has no vddl parameter"

test corners-nokit {a kit that is not on this machine fails} -body {
    char::corners [case limits_nokit.toml]
} -returnCodes error -match glob -result "*kit is nokit*"

test corners-garbled {a value that is not TOML fails} -body {
    char::corners [case limits_garbled.toml]
} -returnCodes error -match glob -result "*cannot read the value '125 degrees'"

test corners-missing-file {a missing limits file fails} -body {
    char::corners [case limits_absent.toml]
} -returnCodes error -match glob -result "no limits file at *"

# ngspice results

test results-read {result lines become figures} -body {
    char::parse_results "header\nresult d1_Y_0_0 2.5e-11\nresult q_rise -1.2E-14\n" {d1_Y_0_0 q_rise}
} -result {d1_Y_0_0 2.5e-11 q_rise -1.2E-14}

test results-garbled {a result line with no number fails} -body {
    char::parse_results "result d1_Y_0_0 \nresult q_rise 1e-15\n" {d1_Y_0_0 q_rise}
} -returnCodes error -match glob -result "cannot read the ngspice line 'result d1_Y_0_0'"

test results-garbled-value {a result line with a word for a value fails} -body {
    char::parse_results "result d1_Y_0_0 nan_value\n" {d1_Y_0_0}
} -returnCodes error -match glob -result "cannot read the ngspice line*"

test results-failed-measure {a failed measurement fails} -body {
    char::parse_results " meas tran d1 trig v(a) val=1.65 rise=5 targ v(y) val=1.65 fall=1 failed!\nresult d1 1e-11\n" {d1}
} -returnCodes error -match glob -result "ngspice reported: meas tran d1*failed!"

test results-error {an ngspice error line fails} -body {
    char::parse_results "Error: unknown subckt: x0 y a vss vss nokit_nmos\nresult d1 1e-11\n" {d1}
} -returnCodes error -match glob -result "ngspice reported: Error: unknown subckt*"

foreach value {nan -nan inf -inf 1e999 0x10} {
    test results-not-finite-$value "a result of $value fails" -body {
        char::parse_results "result d1_Y_0_0 $value\n" {d1_Y_0_0}
    } -returnCodes error -match glob -result "cannot read the ngspice line 'result d1_Y_0_0 $value': *not a finite number"
}

test results-finite-edge {the largest and smallest doubles ngspice prints are read} -body {
    char::parse_results "result a 1.7e308\nresult b -4.9e-324\n" {a b}
} -result {a 1.7e308 b -4.9e-324}

test results-interrupted {a transient stopped at its step limit fails} -body {
    char::parse_results "1 : condition met: stop  after 6000\ntran simulation interrupted\nresult d1 1e-11\n" {d1}
} -returnCodes error -result "ngspice stopped a transient at its limit of 6000 time points"

test results-missing {an expected figure that ngspice did not give fails} -body {
    char::parse_results "result d1 1e-11\n" {d1 s1}
} -returnCodes error -result "ngspice gave no value for s1"

test results-twice {a figure given twice fails} -body {
    char::parse_results "result d1 1e-11\nresult d1 2e-11\n" {d1}
} -returnCodes error -result "ngspice gave d1 twice"

# extracted netlists

test netlist-read {the extracted inverter has its ports and nodes} -body {
    set netlist [char::read_netlist [file join $char::build extracted ts33_inv_1.spice] ts33_inv_1]
    list [dict get $netlist ports] [lsort [dict get $netlist nodes]]
} -result {{A Y VDDH VDDL VSS} {A VDDH VDDL VSS Y}}

test netlist-missing {a missing extracted netlist fails} -body {
    char::read_netlist [file join $scratch absent.spice] ts33_inv_1
} -returnCodes error -match glob -result "no extracted netlist at *"

test netlist-garbled {a netlist line the reader does not know fails} -body {
    char::read_netlist [case netlist_garbled.spice] ts33_inv_1
} -returnCodes error -match glob -result "*cannot read the line 'Q3 Y A VSS npn13G2'"

test netlist-unended {a netlist cut off before .ends fails} -body {
    char::read_netlist [case netlist_unended.spice] ts33_inv_1
} -returnCodes error -match glob -result "*holds no complete subcircuit ts33_inv_1"

test netlist-no-device {a subcircuit with no transistor fails} -body {
    char::read_netlist [case netlist_no_device.spice] ts33_inv_1
} -returnCodes error -match glob -result "*netlist_no_device.spice: subcircuit ts33_inv_1 holds no device"

test ngspice-failed-run {a run on a model that no kit here has fails} -body {
    set corner [char::corner $char::limits typ_1p2V_3p3V_25C]
    set netlist [char::read_netlist [case netlist_unknown_model.spice] ts33_inv_1]
    char::capacitance_job [file join $scratch unknown_model] ts33_inv_1 $corner A $netlist
} -returnCodes error -match glob -result "*"

test ngspice-failed-run-names {the failed run names the model that no kit here has} -body {
    set corner [char::corner $char::limits typ_1p2V_3p3V_25C]
    set netlist [char::read_netlist [case netlist_unknown_model.spice] ts33_inv_1]
    catch {char::capacitance_job [file join $scratch unknown_model] ts33_inv_1 $corner A $netlist} message
    regexp {unknown subckt: x0 y a vss vss nokit_nmos} $message
} -result 1

# ngspice itself

# Runs a script with ngspice off PATH, and puts PATH back
proc without_ngspice {script} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::scratch no_tools]
    array unset ::auto_execs
    set failed [catch {uplevel 1 $script} message]
    set ::env(PATH) $saved
    array unset ::auto_execs
    return [list $failed $message]
}

test ngspice-not-installed {with no ngspice on PATH a run fails and says so} -body {
    file mkdir [file join $scratch no_ngspice]
    without_ngspice {char::run_ngspice [file join $scratch no_ngspice] none.sp}
} -result {1 {ngspice is not on PATH}}

test ngspice-not-installed-model {with no ngspice the unknown-model run does not pass for the model's error} -body {
    set corner [char::corner $char::limits typ_1p2V_3p3V_25C]
    set netlist [char::read_netlist [case netlist_unknown_model.spice] ts33_inv_1]
    lassign [without_ngspice {
        char::capacitance_job [file join $scratch unknown_model_no_ngspice] ts33_inv_1 $corner A $netlist
    }] failed message
    list $failed [regexp {unknown subckt: x0 y a vss vss nokit_nmos} $message]
} -result {1 0}

# An RC deck whose largest time step is the step over a factor, stepped by tran_lines
proc step_deck {name factor} {
    set lines [list "* $name: an RC step with the time step capped at 5p / $factor" \
        "v1 a 0 pwl(0 0 1n 0 1.1n 1)" "r1 a b 1k" "c1 b 0 1p" \
        .control "set num_threads=1" {*}[char::tran_lines 5p 10n 0 [expr {5.0 / $factor}]p] \
        "meas tran vb find v(b) at=9n" {echo "result vb $&vb"} .endc .end]
    set folder [file join $::scratch $name]
    file mkdir $folder
    char::write_deck $folder $name.sp $lines
    char::parse_results [char::run_ngspice $folder $name.sp] {vb}
}

test tran-lines {a transient stops after three times the points of its step} -body {
    char::tran_lines 5p 31.2n
} -result {{stop after 18720} {tran 5p 31.2n}}

test tran-limit-inside {a run with 2.8 times the planned points ends} -body {
    expr {[dict get [step_deck step_inside 2.8] vb] > 0.99}
} -result 1

test tran-limit-past {a run with 3.2 times the planned points stops with an error} -body {
    step_deck step_past 3.2
} -returnCodes error -result "ngspice stopped a transient at its limit of 6000 time points"

test seconds-read {SPICE times with and without a prefix} -body {
    lmap time {5p 31.2n 2u 1e-9} {format %.3g [char::seconds $time]}
} -result {5e-12 3.12e-08 2e-06 1e-09}

test seconds-garbled {a time with an unknown suffix fails} -body {
    char::seconds 5q
} -returnCodes error -result "cannot read the time '5q'"

# limits the characteriser applies

test settled-inside {an output 9.9% of the swing from its rail has settled} -body {
    char::settled 0.3267 0.0 3.3 "Y"
} -result {}

test settled-past {an output 10.1% of the swing from its rail has not settled} -body {
    char::settled 0.3333 0.0 3.3 "Y"
} -returnCodes error -match glob -result "Y is at 0.3333 V, more than 10.0% of 3.3 V from 0.0 V"

test settled-past-high {the same below the upper rail} -body {
    char::settled [expr {3.3 - 0.3333}] 3.3 3.3 "Y"
} -returnCodes error -match glob -result "Y is at 2.967 V*"

test capacitance-sign {charge of the wrong sign fails} -body {
    char::capacitance_figures {q_rise 1.8e-14 q_fall 1.8e-14} 3.3 "ts33_inv_1 A"
} -returnCodes error -match glob -result "ts33_inv_1 A: charge over swing gives *must be positive"

foreach {name results} {
    rise-infinite {q_rise -inf q_fall 1.32e-14}
    fall-nan {q_rise -1.65e-14 q_fall nan}
    rise-zero {q_rise 0 q_fall 1.32e-14}
} {
    test capacitance-$name "a charge of $results fails" -body {
        char::capacitance_figures $results 3.3 "ts33_inv_1 A"
    } -returnCodes error -match glob -result "ts33_inv_1 A*"
}

test capacitance-value {charge over swing in pF} -body {
    set figures [char::capacitance_figures {q_rise -1.65e-14 q_fall 1.32e-14} 3.3 "A"]
    list [format %.4f [dict get $figures rise]] [format %.4f [dict get $figures fall]]
} -result {0.0050 0.0040}

# picks of a greatest value, in both orders

test greatest-orders {the greatest of unequal values in both orders} -body {
    list [char::greatest {0.39 0.88} x] [char::greatest {0.88 0.39} x]
} -result {0.88 0.88}

foreach {order values} {first {NaN 0.3} second {0.3 NaN} infinite {0.3 Inf}} {
    test greatest-not-finite-$order "a value that is not finite fails, given $order" -body {
        char::greatest $values "Y delay"
    } -returnCodes error -match glob -result "Y delay: '*' is not a finite number"
}

test greatest-empty {no value fails} -body {
    char::greatest {} "Y leakage"
} -returnCodes error -result "no value for Y leakage"

test greatest-garbled {a value that is not a number fails} -body {
    char::greatest {0.3 abc} "Y leakage"
} -returnCodes error -result "Y leakage: 'abc' is not a finite number"

test worst-state-orders {the worst leakage state in both orders} -body {
    set low {{A 0} {VDDH 0.39 VDDL 0.0}}
    set high {{A 1} {VDDH 0.80 VDDL 0.08}}
    list [char::worst_state [concat $low $high] leak] [char::worst_state [concat $high $low] leak]
} -result {0.88 0.88}

test worst-state-supplies {a state's supplies add up before the pick} -body {
    # one state leaks most from VDDH, the other most in total
    char::worst_state {{A 0} {VDDH 0.50 VDDL 0.0} {A 1} {VDDH 0.40 VDDL 0.30}} leak
} -result 0.7

test slowest-side-orders {the slowest side state at each point, in both orders} -body {
    set fast {0_0 0.10 0_1 0.30}
    set slow {0_0 0.20 0_1 0.25}
    list [char::slowest [list $fast $slow] d] [char::slowest [list $slow $fast] d]
} -result {{0_0 0.20 0_1 0.30} {0_0 0.20 0_1 0.30}}

foreach {order tables} {second {{0_0 0.1} {0_0 NaN}} first {{0_0 NaN} {0_0 0.1}}} {
    test slowest-side-nan-$order "a side state's NaN fails, given $order" -body {
        char::slowest $tables "A to Y cell_rise"
    } -returnCodes error -match glob -result "A to Y cell_rise at 0_0: 'NaN' is not a finite number"
}

test slowest-side-missing {a side state without a point fails} -body {
    char::slowest {{0_0 0.1 0_1 0.3} {0_0 0.2}} "A to Y cell_rise"
} -returnCodes error -result "A to Y cell_rise: a side state has no value at point 0_1"

# sense of an arc

# max_capacitance: the least load at which a transition reaches max_transition

set limit_grid {slews {0.1 1.0} loads {0.01 0.1 0.2}}

# rows of slew tables as point dicts
proc slew_table {rows} {
    set table {}
    set i 0
    foreach row $rows {
        set j 0
        foreach value $row {
            dict set table ${i}_$j $value
            incr j
        }
        incr i
    }
    return $table
}

test reach-load-between {interpolated between the loads that bracket max_transition} -body {
    format %.4f [char::reach_load [slew_table {{0.1 1.0 2.0} {0.2 1.2 2.2}}] $limit_grid 1.5 x]
} -result [format %.4f [expr {0.1 + 0.3 / 1.0 * 0.1}]]

foreach {order rows} {faster_first {{0.1 1.0 2.0} {0.2 1.2 2.2}} faster_last {{0.2 1.2 2.2} {0.1 1.0 2.0}}} {
    test reach-load-least-$order "the least crossing over input slews, the heavier row $order" -body {
        format %.4f [char::reach_load [slew_table $rows] $limit_grid 1.5 x]
    } -result 0.1300
}

test reach-load-exact {a point exactly at max_transition is its load} -body {
    char::reach_load [slew_table {{0.1 1.5 2.0} {0.1 1.0 1.4}}] $limit_grid 1.5 x
} -result 0.1

test reach-load-short {a table that stays below max_transition gives nothing} -body {
    char::reach_load [slew_table {{0.1 1.0 1.49} {0.1 1.0 1.4}}] $limit_grid 1.5 x
} -result {}

test reach-load-first-point {a transition past max_transition at the least load fails} -body {
    char::reach_load [slew_table {{0.1 1.0 2.0} {1.6 2.0 3.0}}] $limit_grid 1.5 "Y after A rise"
} -returnCodes error -result {Y after A rise: the transition at the least load (0.01 pF, slew 1.0 ns) is already 1.6 ns, past max_transition 1.5 ns}

# one arc's figures with a rise and a fall slew table
proc limit_figures {rise fall} {
    dict create arcs [dict create A [dict create {} [dict create Y [dict create \
        rise [dict create slew [slew_table $rise]] fall [dict create slew [slew_table $fall]]]]]]
}

foreach {order rise fall} {
    rise_least {{0.1 1.0 2.0} {0.1 1.0 2.0}} {{0.1 0.8 1.6} {0.1 0.8 1.6}}
    fall_least {{0.1 0.8 1.6} {0.1 0.8 1.6}} {{0.1 1.0 2.0} {0.1 1.0 2.0}}
} {
    test capacitance-limits-$order "the least load over both edges, $order" -body {
        set saved $char::families
        char::family hv_gate {0.1 1.0} {0.01 0.1 0.2}
        set limits [char::capacitance_limits ts33_inv_1 [dict create ts33_inv_1 [limit_figures $rise $fall]] slow]
        set char::families $saved
        format %.4f [dict get $limits ts33_inv_1 Y]
    } -result 0.1500
}

test capacitance-limits-short {an output whose every transition stays short of max_transition fails} -body {
    set saved $char::families
    char::family hv_gate {0.1 1.0} {0.01 0.1 0.2}
    set status [catch {char::capacitance_limits ts33_inv_1 \
        [dict create ts33_inv_1 [limit_figures {{0.1 1.0 1.4} {0.1 1.0 1.4}} {{0.1 1.0 1.2} {0.1 1.0 1.2}}]] slow} message]
    set char::families $saved
    list $status $message
} -result {1 {ts33_inv_1: no transition of Y at slow reaches max_transition 1.5 ns within the load index, which stops at 0.2 pF}}

proc named {args} {
    lmap {name process} $args {dict create name $name process $process}
}

test limit-corner-one {the one corner at process ss sets the limits} -body {
    char::limit_corner [named typ_1p2V_3p3V_25C tt slow_1p08V_3p0V_125C ss]
} -result slow_1p08V_3p0V_125C

test limit-corner-none {a table without a corner at process ss fails} -body {
    char::limit_corner [named typ_1p2V_3p3V_25C tt fast_1p32V_3p6V_m40C ff]
} -returnCodes error -result {max_capacitance is set at the slow corner, but the table holds 0 corners at process ss}

test limit-corner-two {two corners at process ss fail} -body {
    char::limit_corner [named slow_1p08V_3p0V_125C ss slow_1p08V_3p0V_m40C ss]
} -returnCodes error -result {max_capacitance is set at the slow corner, but the table holds 2 corners at process ss}

test sense-edges {a rising A gives a falling Y in ts33_inv_1} -body {
    list [char::arc_edges ts33_inv_1 A rise] [char::arc_edges ts33_inv_1 A fall] \
        [char::timing_sense ts33_inv_1 A Y]
} -result {{{} Y fall} {{} Y rise} negative_unate}

cleanupTests
