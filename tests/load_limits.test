# Load limits of the built Liberty: tests/load_limits.py on the library and on edited copies,
# and the transition at max_capacitance simulated again with a deck of our own
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests liberty_edit.tcl]
set scratch [file join $root build test load_limits]
file delete -force $scratch
file mkdir $scratch

set corners [lmap corner [char::corners $char::limits] {dict get $corner name}]
set slow [char::limit_corner [char::corners $char::limits]]
proc built {corner} {
    return [file join $::char::build lib ts33_$corner.lib]
}
set others [lmap corner $corners {if {$corner eq $slow} continue; built $corner}]
set slow_text [char::read_file [built $slow] Liberty]

# status and output of the judge on a slow Liberty and the other corners
proc judge {slow_path args} {
    set status [catch {exec python3 [file join $::root tests load_limits.py] $slow_path {*}$args 2>@1} output]
    return [list $status [string trim [regsub {child process exited abnormally$} $output ""]]]
}

proc variant {name text} {
    set path [file join $::scratch $name.lib]
    char::write_file $path $text
    return $path
}

# The output pin's max_capacitance in a cell's text replaced
proc with_max_capacitance {text cell value} {
    lassign [liberty_cell $text $cell] start end
    set body [string range $text $start $end]
    if {![regsub {max_capacitance : [^;]+;} $body "max_capacitance : $value;" body]} {
        error "no max_capacitance in $cell"
    }
    string replace $text $start $end $body
}

proc max_capacitance {text cell} {
    lassign [liberty_cell $text $cell] start end
    if {![regexp {max_capacitance : ([^;]+);} [string range $text $start $end] -> value]} {
        error "no max_capacitance in $cell"
    }
    return $value
}

# the library as built

test built-library {every corner's Liberty holds the slow corner's limits} -body {
    lindex [judge [built $slow] {*}$others] 0
} -result 0

# max_capacitance against the judge's own interpolation, on both sides of 1%

foreach {name factor result} {past 1.015 1 inside 1.005 0} {
    test max-capacitance-$name "a max_capacitance $factor times the slow corner's fails only past 1%" -body {
        set value [format %.6g [expr {[max_capacitance $slow_text ts33_inv_1] * $factor}]]
        set status [lindex [judge [variant scaled_$name [with_max_capacitance $slow_text ts33_inv_1 $value]]] 0]
    } -result $result
}

test max-capacitance-other-corner {a typical Liberty whose max_capacitance is not the slow corner's fails} -body {
    set typical [char::read_file [lindex $others 0] Liberty]
    set value [format %.6g [expr {[max_capacitance $typical ts33_isolo_1] * 1.3}]]
    judge [built $slow] [variant other_corner [with_max_capacitance $typical ts33_isolo_1 $value]]
} -match glob -result {1 {load_limits: *other_corner.lib: ts33_isolo_1: X max_capacitance * pF, but the slow corner's transition reaches 1.5 ns at 0.09* pF}}

# The library as written at f4e0ec3: max_capacitance at the last load of a 40 fF index, inputs
# without max_transition, default_max_transition 2.5 ns
test old-limits {a 40 fF max_capacitance under a 2.5 ns default fails} -body {
    set text $slow_text
    foreach cell {ts33_inv_1 ts33_lsup_cc_1} {
        set text [with_max_capacitance $text $cell 0.04]
    }
    judge [variant old_limits $text]
} -match glob -result {1 {load_limits: *old_limits.lib: ts33_inv_1: Y max_capacitance 0.04 pF, but the slow corner's transition reaches 1.5 ns at 0.17* pF*ts33_lsup_cc_1: X max_capacitance 0.04 pF*}}

test input-without-max-transition {an input that states no max_transition fails} -body {
    lassign [liberty_cell $slow_text ts33_isolo_1] start end
    set body [string range $slow_text $start $end]
    set at [string first "      max_transition : " $body [string first "pin (ISO)" $body]]
    set body [string replace $body $at [string first \n $body $at] ""]
    judge [variant no_max_transition [string replace $slow_text $start $end $body]]
} -match glob -result {1 {load_limits: *no_max_transition.lib: ts33_isolo_1: ISO states no max_transition}}

test transition-short {a slow corner whose transitions never reach max_transition within the index fails} -body {
    set text $slow_text
    foreach table {rise_transition fall_transition} {
        set rows [table_rows $text ts33_inv_2 timing A $table]
        set text [with_rows $text ts33_inv_2 timing A $table [lmap row $rows {
            lmap value $row {format %.6g [expr {$value / 2.0}]}
        }]]
    }
    judge [variant transition_short $text]
} -match glob -result {1 {load_limits: *transition_short.lib: ts33_inv_2: no transition of Y reaches max_transition 1.5 ns within its load index}}

# The least crossing over input slews and edges, in both orders of rows and of edges

foreach {order swap} {file_order 0 swapped 1} {
    test least-rows-$order "the rows of the slow rise table $order give the same max_capacitance" -body {
        set text $slow_text
        if {$swap} {
            foreach table {rise_transition fall_transition} {
                set text [with_rows $text ts33_inv_1 timing A $table [lreverse [table_rows $text ts33_inv_1 timing A $table]]]
            }
        }
        lassign [judge [variant rows_$order $text]] status output
        list $status [lsearch -inline [split $output \n] "ts33_inv_1 Y *"]
    } -result [list 0 "ts33_inv_1 Y [lindex [lsearch -inline [split [lindex [judge [built $slow]] 1] \n] {ts33_inv_1 Y *}] 2]"]
}

# The crossing of one table, worked out here apart from the judge, or nothing
proc crossing {text edge} {
    set index [lindex [regexp -inline {index_2 \("([^"]*)"\)} [string range $text {*}[liberty_table $text ts33_inv_1 timing A $edge]]] 1]
    set loads [split [string map {" " ""} $index] ,]
    set least ""
    foreach row [table_rows $text ts33_inv_1 timing A $edge] {
        for {set j 1} {$j < [llength $row]} {incr j} {
            if {[lindex $row $j] >= 1.5} {
                set low [lindex $loads $j-1]
                set at [expr {$low + (1.5 - [lindex $row $j-1]) / ([lindex $row $j] - [lindex $row $j-1]) * ([lindex $loads $j] - $low)}]
                if {$least eq "" || $at < $least} {
                    set least $at
                }
                break
            }
        }
    }
    return $least
}

# Each edge in turn made 1.5 times slower, so that it reaches max_transition first
foreach {edge other} {rise_transition fall_transition fall_transition rise_transition} {
    test least-edge-$edge "the edge that reaches max_transition first sets max_capacitance, here $edge" -body {
        set rows [table_rows $slow_text ts33_inv_1 timing A $edge]
        set text [with_rows $slow_text ts33_inv_1 timing A $edge [lmap row $rows {
            lmap value $row {format %.6g [expr {$value * 1.5}]}
        }]]
        lassign [judge [variant edge_$edge $text]] status output
        regexp {ts33_inv_1: Y max_capacitance \S+ pF, but the slow corner's transition reaches 1.5 ns at (\S+) pF} $output -> reported
        set first [crossing $text $edge]
        set second [crossing $text $other]
        list $status [expr {$second eq "" || $first < $second}] [expr {abs($reported - $first) < 1e-3 * $first}]
    } -result {1 1 1}
}

# inputs that must fail

test missing-liberty {a missing Liberty fails} -body {
    judge [file join $scratch none.lib]
} -match glob -result {1 {load_limits: cannot read the Liberty *none.lib*}}

test garbled-liberty {a file that is not Liberty fails} -body {
    judge [file join $root tests cases limits_good.toml]
} -match glob -result {1 {load_limits: *cannot be read as Liberty*}}

test no-default {a Liberty without default_max_transition fails} -body {
    judge [variant no_default [regsub {\n  default_max_transition : [^;]+;} $slow_text ""]]
} -match glob -result {1 {load_limits: *no_default.lib: gives no default_max_transition}}

# The transition at max_capacitance simulated again at the slow corner with a straight
# ramp of our own: the greatest of both edges over every input slew of the index must be
# max_transition within 3%, which the interpolation between two loads can leave

proc transition_at {name cell corner load ports input supply sides} {
    set netlist [file join $::char::build extracted $cell.spice]
    set vin [char::supply_volts $corner $supply]
    set vdd [dict get $corner vdd]
    set lines [list "* $name" {*}[char::model_lines $corner] ".include $netlist" {*}[char::supply_lines $corner]]
    foreach {pin level} $sides {
        lappend lines "v_$pin $pin 0 $level"
    }
    lappend lines "v_in $input 0 pwl(0 0 1n 0 {1n + ramp} $vin 30n $vin {30n + ramp} 0)" \
        ".param ramp=1n" "c_out X_OUT 0 ${load}p" "x_cell $ports $cell" \
        .control "set num_threads=1"
    set expected {}
    set slews [dict get [char::grid $cell] slews]
    set index 0
    foreach slew $slews {
        lappend lines "alterparam ramp=[char::ramp $slew]n" reset {*}[char::tran_lines 5p 60n] \
            "meas tran r$index trig v(X_OUT) val=[expr {0.2 * $vdd}] rise=1 targ v(X_OUT) val=[expr {0.8 * $vdd}] rise=1" \
            "meas tran f$index trig v(X_OUT) val=[expr {0.8 * $vdd}] fall=1 targ v(X_OUT) val=[expr {0.2 * $vdd}] fall=1" \
            "echo \"result r$index \$&r$index\"" "echo \"result f$index \$&f$index\""
        lappend expected r$index f$index
        incr index
    }
    lappend lines .endc .end
    set folder [file join $::scratch $name]
    char::write_deck $folder $name.sp $lines
    set results [char::parse_results [char::run_ngspice $folder $name.sp] $expected]
    return [expr {[tcl::mathfunc::max {*}[dict values $results]] * 1e9}]
}

set slow_corner [char::corner $char::limits $slow]

test simulated-inverter {ts33_inv_1 at its max_capacitance reaches max_transition within 3%} -body {
    set load [max_capacitance $slow_text ts33_inv_1]
    set transition [transition_at inverter ts33_inv_1 $slow_corner $load "A X_OUT VDDH VDDL VSS" A VDDH {}]
    puts "ts33_inv_1 at $load pF: greatest transition [format %.4f $transition] ns"
    expr {abs($transition - 1.5) <= 0.03 * 1.5 ? "ok" : "$transition ns at $load pF"}
} -result ok

test simulated-isolation {ts33_isolo_1 at its max_capacitance reaches max_transition within 3%} -body {
    set load [max_capacitance $slow_text ts33_isolo_1]
    set transition [transition_at isolation ts33_isolo_1 $slow_corner $load "A ISO X_OUT VDDH VDDL VSS" A VDDL {ISO 0}]
    puts "ts33_isolo_1 at $load pF: greatest transition [format %.4f $transition] ns"
    expr {abs($transition - 1.5) <= 0.03 * 1.5 ? "ok" : "$transition ns at $load pF"}
} -result ok

cleanupTests
