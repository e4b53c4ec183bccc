# ts33_lsup_se_1's internal energy in the typical Liberty against a simulation of our own
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests liberty_edit.tcl]
set scratch [file join $root build test edge_energy]
file delete -force $scratch
file mkdir $scratch

# One point of the lsup index: the second input slew and the last load
set cell ts33_lsup_se_1
set corner [char::corner $char::limits typ_1p2V_3p3V_25C]
set typical [file join $char::build lib ts33_typ_1p2V_3p3V_25C.lib]
set slew 0.2
set load 0.25
set limit 0.05

# Edge starts and windows (ns). A window runs from 1 ns before its edge to 25 ns after it.
# After A falls only the long P1 charges OUTB: in a run to 120 ns the fall energy at this
# point gained 2e-5 of itself after 18 ns. The full cycle spans the whole run, so that the
# stretches between the windows show whether they have settled.
set edges {rise 2 fall 32}
set lead 1
set tail 25
set finish 62

# Deck of one run: both standing states by .op, then one transient with A rising and falling,
# which stops at stop (ns)
proc energy_deck {name slew load stop} {
    global cell corner edges lead tail finish
    set netlist [file join $::char::build extracted $cell.spice]
    set vddl [dict get $corner vddl]

    # 20% to 80% of a straight ramp
    set ramp [expr {$slew / 0.6}]
    set rise [dict get $edges rise]
    set fall [dict get $edges fall]
    set lines [list "* $cell edge energy, $name" {*}[char::model_lines $corner] ".include $netlist" \
        {*}[char::supply_lines $corner] \
        "v_in A BASE pwl(0 0 ${rise}n 0 [expr {$rise + $ramp}]n $vddl ${fall}n $vddl [expr {$fall + $ramp}]n 0)" \
        "v_level BASE 0 0" "c_out X 0 ${load}p" "x_cell A X VDDH VDDL VSS $cell" \
        .control "set num_threads=1"]

    # v_level lifts the whole input for the operating points and is 0 in the transient
    foreach {state level} [list low 0 high $vddl] {
        lappend lines "alter v_level dc=$level" op
        foreach supply {vddh vddl} {
            lappend lines "let ${state}_$supply = -i(v$supply)" "echo \"result ${state}_$supply \$&${state}_$supply\""
        }
    }

    lappend lines "alter v_level dc=0" {*}[char::tran_lines 5p ${stop}n]
    set windows [list rise [expr {$rise - $lead}] [expr {$rise + $tail}] \
        fall [expr {$fall - $lead}] [expr {$fall + $tail}] cycle [expr {$rise - $lead}] $finish]
    foreach {window from to} $windows {
        foreach supply {vddh vddl} {
            lappend lines "meas tran q_${window}_$supply integ i(v$supply) from=${from}n to=${to}n" \
                "echo \"result q_${window}_$supply \$&q_${window}_$supply\""
        }
    }

    # X at the end of each edge's window
    foreach {window from to} [lrange $windows 0 5] {
        lappend lines "meas tran x_$window find v(X) at=${to}n" "echo \"result x_$window \$&x_$window\""
    }

    # ngspice cuts an integral at the run's end, or gives 0 for one wholly past it, without an
    # error, so the run's last time point goes into the results
    lappend lines "let last = time\[length(time) - 1\]" "echo \"result last \$&last\"" .endc .end
    return $lines
}

# Energies beyond standing currents (pJ) from a run's log: rise with the load's C x VDDH^2
# taken off, fall, and the full cycle with the same taken off
proc edge_energies {log slew load} {
    global corner edges lead tail finish
    set names {last x_rise x_fall}
    foreach name {low high q_rise q_fall q_cycle} {
        lappend names ${name}_vddh ${name}_vddl
    }
    set results [char::parse_results $log $names]

    set rise [dict get $edges rise]
    set fall [dict get $edges fall]
    if {[dict get $results last] < ($finish - 1e-3) * 1e-9} {
        error "the transient ends at [dict get $results last] s, before the windows' end at $finish ns"
    }
    set vdd [dict get $corner vdd]
    foreach {window rail} [list rise $vdd fall 0.0] {
        set level [dict get $results x_$window]
        if {abs($level - $rail) > 0.1 * $vdd} {
            error "X is at $level V at the end of the $window window, not at $rail V"
        }
    }

    # standing states by span (ns), switched at the input's 50% crossing
    set half [expr {$slew / 0.6 / 2}]
    set cross_rise [expr {$rise + $half}]
    set cross_fall [expr {$fall + $half}]
    set spans [dict create \
        rise [list low [expr {$cross_rise - ($rise - $lead)}] high [expr {$rise + $tail - $cross_rise}]] \
        fall [list high [expr {$cross_fall - ($fall - $lead)}] low [expr {$fall + $tail - $cross_fall}]] \
        cycle [list low [expr {$cross_rise - ($rise - $lead)}] high [expr {$cross_fall - $cross_rise}] \
            low [expr {$finish - $cross_fall}]]]
    set energies {}
    foreach window {rise fall cycle} {
        set energy 0.0
        foreach {supply volts} [list vddh $vdd vddl [dict get $corner vddl]] {
            set charge [expr {-[dict get $results q_${window}_$supply]}]
            foreach {state span} [dict get $spans $window] {
                set charge [expr {$charge - [dict get $results ${state}_$supply] * $span * 1e-9}]
            }
            set energy [expr {$energy + $volts * $charge * 1e12}]
        }
        dict set energies $window $energy
    }
    set charging [expr {$load * $vdd * $vdd}]
    dict set energies rise [expr {[dict get $energies rise] - $charging}]
    dict set energies cycle [expr {[dict get $energies cycle] - $charging}]
    return $energies
}

proc simulate {name slew load stop} {
    set folder [file join $::scratch $name]
    char::write_deck $folder $name.sp [energy_deck $name $slew $load $stop]
    edge_energies [char::run_ngspice $folder $name.sp] $slew $load
}

# rise_power and fall_power of X related to A at one slew and load, both of which must be
# values of the table's index, read with tests/read_liberty.py
proc liberty_energies {path slew load} {
    global cell
    if {[catch {exec python3 [file join $::root tests read_liberty.py] $path $cell 2>@1} output]} {
        error "edge_energy: [string trim [regsub {child process exited abnormally$} $output ""]]"
    }
    set energies {}
    foreach kind {rise_power fall_power} {
        set key A/X/$kind
        if {![dict exists $output $key]} {
            error "edge_energy: $path: $cell: no $kind table from A to X"
        }
        set position {}
        foreach {index value unit what} [list index_1 $slew ns "input slew" index_2 $load pF load] {
            set found [lsearch -exact [lmap given [dict get $output $key/$index] {
                expr {abs($given - $value) <= 1e-9 * $value}
            }] 1]
            if {$found < 0} {
                error "edge_energy: $path: $cell: A to X $kind has no $what $value $unit in $index {[dict get $output $key/$index]}"
            }
            lappend position $found
        }
        lassign $position row column
        dict set energies [lindex [split $kind _] 0] [lindex [dict get $output $key] $row $column]
    }
    return $energies
}

# Edges whose Liberty energy lies more than the limit of the simulated one away from it,
# and a line per edge for the test's output
proc compare_edges {simulated liberty} {
    set lines {}
    set outside {}
    foreach edge {rise fall} {
        foreach {what figures} [list simulated $simulated Liberty $liberty] {
            if {![dict exists $figures $edge]} {
                error "no $what $edge energy"
            }
            char::number [dict get $figures $edge] "the $what $edge energy"
        }
        set own [dict get $simulated $edge]
        set given [dict get $liberty $edge]
        if {$own == 0} {
            error "the simulated $edge energy is 0, so no difference can be relative to it"
        }
        set difference [expr {($given - $own) / abs($own) * 100}]
        lappend lines [format "%-4s  %10.6f  %10.6f  %+9.2f" $edge $own $given $difference]
        if {abs($given - $own) > $::limit * abs($own)} {
            lappend outside $edge
        }
    }
    return [list $lines $outside]
}

proc scaled {figures rise fall} {
    dict create rise [expr {[dict get $figures rise] * $rise}] fall [expr {[dict get $figures fall] * $fall}]
}

# simulation and the built Liberty

test simulated {the second simulation gives both edges and the full cycle} -body {
    set ::simulated [simulate point $slew $load $finish]
    dict keys $::simulated
} -result {rise fall cycle}

test liberty-agrees "rise_power and fall_power at $slew ns and $load pF lie within 5% of the simulation" -body {
    set ::liberty [liberty_energies $typical $slew $load]
    lassign [compare_edges $simulated $liberty] lines outside
    puts "$cell at $slew ns and $load pF (pJ, %)"
    puts "edge   simulated     Liberty  difference"
    puts [join $lines \n]
    set outside
} -result {}

test full-cycle {rise and fall together lie within 1% of the full cycle's energy beyond standing currents} -body {
    set sum [expr {[dict get $simulated rise] + [dict get $simulated fall]}]
    set cycle [dict get $simulated cycle]
    puts [format "rise + fall %.6f pJ, full cycle %.6f pJ" $sum $cycle]
    expr {abs($sum - $cycle) <= 0.01 * abs($sum) ? "ok" : "$sum against $cycle pJ"}
} -result ok

# the comparison

test doubled {the Liberty's energies doubled fail on both edges} -body {
    lindex [compare_edges $simulated [scaled $liberty 2 2]] 1
} -result {rise fall}

test swapped {the Liberty's rise_power taken for fall_power and back fails on both edges} -body {
    lindex [compare_edges $simulated [dict create rise [dict get $liberty fall] fall [dict get $liberty rise]]] 1
} -result {rise fall}

foreach {name rise fall result} {
    rise-above 1.0501 1 rise
    rise-below 0.9499 1 rise
    fall-above 1 1.0501 fall
    fall-below 1 0.9499 fall
    inside-above 1.0499 1.0499 {}
    inside-below 0.9501 0.9501 {}
} {
    test limit-$name "Liberty energies of $rise and $fall times the simulated ones" -body {
        lindex [compare_edges $simulated [scaled $simulated $rise $fall]] 1
    } -result $result
}

foreach {name given result} {inside -0.10499 {} past -0.10501 rise} {
    test negative-$name "the limit is taken on the size of a negative simulated energy, $name" -body {
        lindex [compare_edges {rise -0.1 fall 0.3} [list rise $given fall 0.3]] 1
    } -result $result
}

test missing-edge {a Liberty figure without fall fails} -body {
    compare_edges $simulated [dict create rise [dict get $simulated rise]]
} -returnCodes error -result {no Liberty fall energy}

test garbled-figure {a Liberty figure that is not a number fails} -body {
    compare_edges $simulated [dict create rise nan fall [dict get $simulated fall]]
} -returnCodes error -result {the Liberty rise energy is 'nan', not a finite number}

test zero-simulated {a simulated energy of 0 fails} -body {
    compare_edges {rise 0 fall 0.3} {rise 0 fall 0.3}
} -returnCodes error -result {the simulated rise energy is 0, so no difference can be relative to it}

# Liberty inputs that must fail

proc variant {name text} {
    set path [file join $::scratch $name.lib]
    char::write_file $path $text
    return $path
}

test missing-liberty {a missing Liberty fails} -body {
    liberty_energies [file join $scratch none.lib] $slew $load
} -returnCodes error -match glob -result {edge_energy: read_liberty: cannot read the Liberty *none.lib*}

test garbled-liberty {a file that is not Liberty fails} -body {
    liberty_energies [file join $root tests cases limits_good.toml] $slew $load
} -returnCodes error -match glob -result {edge_energy: read_liberty: *limits_good.toml cannot be read as Liberty*}

test missing-table {an internal_power group without fall_power fails} -body {
    set text [char::read_file $typical Liberty]
    liberty_energies [variant no_fall_power [without_table $text $cell internal_power A fall_power]] $slew $load
} -returnCodes error -match glob -result {edge_energy: read_liberty: *no_fall_power.lib: ts33_lsup_se_1: A to X internal_power has 0 fall_power tables}

test missing-load {a fall_power index without 0.25 pF fails} -body {
    set text [char::read_file $typical Liberty]
    lassign [liberty_table $text $cell internal_power A fall_power] start end
    set table [string range $text $start $end]
    if {![regsub {(index_2 \("[^"]*, )0\.25"} $table {\10.3"} table]} {
        error "no load 0.25 last in the fall_power index"
    }
    liberty_energies [variant no_load [string replace $text $start $end $table]] $slew $load
} -returnCodes error -match glob -result {edge_energy: *no_load.lib: ts33_lsup_se_1: A to X fall_power has no load 0.25 pF in index_2 {* 0.3}}

test missing-slew {a slew that is not in the index fails} -body {
    liberty_energies $typical 0.25 $load
} -returnCodes error -match glob -result {edge_energy: *: ts33_lsup_se_1: A to X rise_power has no input slew 0.25 ns in index_1 *}

# ngspice runs that give no value

test short-run {a transient that ends before the points of X fails} -body {
    simulate short $slew $load 0.5
} -returnCodes error -match glob -result {ngspice reported: *x_rise*out of interval}

proc point_log {} {
    char::read_file [file join $::scratch point point.log] "ngspice log"
}

test early-end {a log whose transient ends before the full cycle's window fails} -body {
    edge_energies [regsub -line {^result last .*$} [point_log] "result last 5.8E-08"] $slew $load
} -returnCodes error -result {the transient ends at 5.8E-08 s, before the windows' end at 62 ns}

test missing-result {a log without one supply's charge fails} -body {
    edge_energies [regsub -line {^result q_fall_vddh .*$} [point_log] ""] $slew $load
} -returnCodes error -result {ngspice gave no value for q_fall_vddh}

cleanupTests
