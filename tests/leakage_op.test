# Liberty leakage against benches/leakage_op.py's plain operating points
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests liberty_edit.tcl]
set bench [file join $root benches leakage_op.py]
set typical [file join $char::build lib ts33_typ_1p2V_3p3V_25C.lib]
set scratch [file join $root build test leakage_op]
file delete -force $scratch
file mkdir $scratch

# typical header and every extracted cell in one netlist

set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set header [file join $scratch header.spice]
char::write_file $header [join [list "* typical corner for leakage_op" \
    ".lib [file join $models cornerMOShv.lib] mos_tt" \
    ".lib [file join $models cornerMOSlv.lib] mos_tt" \
    ".temp 25" ".param vdd=3.3 vddl=1.2"] \n]\n

set netlist [file join $scratch cells.spice]
char::write_file $netlist [join [lmap path [lsort [glob [file join $char::build extracted *.spice]]] {
    char::read_file $path "extracted netlist"
}] \n]

# Run the bench; returns its exit status and what it printed
proc run_bench {name liberty {cells ""}} {
    if {$cells eq ""} {
        set cells $::netlist
    }
    set status [catch {exec python3 $::bench --liberty $liberty --netlist $cells --header $::header \
        --vdd 3.3 --vddl 1.2 --folder [file join $::scratch $name] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc figures {output} {
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc figure {result name} {
    lassign $result status output
    if {$status != 0} {
        error "leakage_op failed: $output"
    }
    return [dict get [figures $output] $name]
}

# The cell's leakage_power groups as {when value} pairs
proc leakage_of {text cell} {
    set groups {}
    foreach {whole when value} [regexp -all -inline \
            {leakage_power \(\) \{\s*when : "([^"]*)";\s*value : (\S+);\s*\}} \
            [cell_text $text $cell]] {
        lappend groups [list $when $value]
    }
    return $groups
}

proc cell_text {text cell} {
    if {![regexp "\n  cell \\($cell\\) \\{.*?\n  \\}\n" $text found]} {
        error "no cell $cell in the Liberty"
    }
    return $found
}

# The Liberty text with the cell's leakage_power groups replaced by the given ones, in their order
proc with_leakage {text cell groups} {
    set old [cell_text $text $cell]
    set lines {}
    foreach group $groups {
        lassign $group when value
        lappend lines "    leakage_power () \{" "      when : \"$when\";" "      value : $value;" "    \}"
    }
    set pattern {(    leakage_power \(\) \{[^\}]*\}\n)+}
    # a when's & would stand for the match in regsub's replacement
    if {![regsub $pattern $old [string map {\\ \\\\ & \\&} "[join $lines \n]\n"] new]} {
        error "no leakage_power group in $cell"
    }
    set start [string first $old $text]
    return [string replace $text $start [expr {$start + [string length $old] - 1}] $new]
}

# The library's head with one cell alone, so that a run takes two operating points
proc single_cell {text cell} {
    set head [string range $text 0 [string first "\n  cell (" $text]]
    return "$head[string trimleft [cell_text $text $cell] \n]\}\n"
}

proc write_liberty {name text} {
    set path [file join $::scratch $name.lib]
    char::write_file $path $text
    return $path
}

proc scaled {groups when factor} {
    lmap group $groups {
        lassign $group group_when value
        if {$group_when eq $when} {
            set value [format %.6g [expr {$value * $factor}]]
        }
        list $group_when $value
    }
}

set liberty_text [char::read_file $typical Liberty]

# the project's own Liberty

test typical-liberty {every state of every logic cell agrees with a plain .op within 5%} -body {
    lassign [run_bench typical $typical] status output
    if {$status != 0} {
        error "leakage_op failed: $output"
    }
    set misses {}
    dict for {name value} [figures $output] {
        if {$value > 5} {
            lappend misses "$name $value"
        }
    }
    set misses
} -result {}

# limits on either side of 5%

test scaled-past-limit {one state scaled by 1.055 fails} -body {
    set groups [scaled [leakage_of $liberty_text ts33_inv_1] A 1.055]
    set path [write_liberty scaled_1055 [with_leakage $liberty_text ts33_inv_1 $groups]]
    expr {[figure [run_bench scaled_1055 $path] ts33_inv_1_error_pct] > 5}
} -result 1

test scaled-within-limit {one state scaled by 1.045 passes} -body {
    set groups [scaled [leakage_of $liberty_text ts33_inv_1] A 1.045]
    set path [write_liberty scaled_1045 [with_leakage $liberty_text ts33_inv_1 $groups]]
    expr {[figure [run_bench scaled_1045 $path] ts33_inv_1_error_pct] <= 5}
} -result 1

# Values exchanged between the inverter's two states; the groups are
# written in the file's order and reversed, so the bench must go by when
foreach {order reverse} {file_order 0 reversed 1} {
    test exchanged-$order "two states' values exchanged fail, groups in $order" -body {
        set values {}
        foreach group [leakage_of $liberty_text ts33_inv_1] {
            lassign $group when value
            dict set values $when $value
        }
        set groups [lmap group [leakage_of $liberty_text ts33_inv_1] {
            lassign $group when value
            list $when [dict get $values [expr {$when eq "A" ? "!A" : "A"}]]
        }]
        if {$reverse} {
            set groups [lreverse $groups]
        }
        set path [write_liberty exchanged_$order [with_leakage $liberty_text ts33_inv_1 $groups]]
        expr {[figure [run_bench exchanged_$order $path] ts33_inv_1_error_pct] > 5}
    } -result 1
}

# One state off, first and second in the file's order; the worst must be found either way
foreach {order when} {first !A second A} {
    test off-$order "one state 20% high fails, the off state $order in the file" -body {
        set groups [scaled [leakage_of $liberty_text ts33_inv_1] $when 1.2]
        set path [write_liberty off_$order [single_cell [with_leakage $liberty_text ts33_inv_1 $groups] ts33_inv_1]]
        set result [run_bench off_$order $path [file join $char::build extracted ts33_inv_1.spice]]
        list [expr {[figure $result ts33_inv_1_error_pct] > 5}] [expr {[figure $result worst_error_pct] > 5}]
    } -result {1 1}
}

proc bench_python {script} {
    exec python3 -c "import sys; sys.path.insert(0, '[file join $::root benches]'); import leakage_op; $script" 2>@1
}

test worst-orders {a cell's worst error is its greatest, given in both orders} -body {
    bench_python {print(leakage_op.worst_errors([("c", 1.5), ("c", 7.25)]),
        leakage_op.worst_errors([("c", 7.25), ("c", 1.5)]))}
} -result {{'c': 7.25} {'c': 7.25}}

# Below FLOOR_PW (1 fW) a miss of FLOOR_MISS_PW (0.05 pW) is the limit; from 1 fW up the ratio is.
# pairs: simulated and Liberty pW
proc past_limit {pairs} {
    set checks [lmap {simulated liberty} $pairs {
        string cat "int(leakage_op.error_pct($simulated, $liberty) > leakage_op.LIMIT_PCT)"
    }]
    bench_python "print([join $checks ,])"
}

test floor-below {just below 1 fW, a miss of 0.049 pW passes and one of 0.051 pW fails} -body {
    past_limit [list [expr {0.000999 + 0.049}] 0.000999 [expr {0.000999 + 0.051}] 0.000999]
} -result {0 1}

test floor-above {just above 1 fW, a miss of 0.049 pW fails and one of 4% passes} -body {
    past_limit [list [expr {0.001001 + 0.049}] 0.001001 [expr {0.001001 * 1.04}] 0.001001]
} -result {1 0}

test current-nan {a current that ngspice gives as nan fails} -body {
    bench_python {leakage_op.number("nan", "the current of VDDH")}
} -returnCodes error -match glob -result {*the current of VDDH is nan, not a finite number*}

# Stacked pair: the middle node of the off stack floats, which a transient reads far too high;
# the characteriser's .op with .nodeset and leakage_op's plain .op must agree

test stacked-pair {a floating stack node gives the same leakage from both operating points} -body {
    char::cell stacked_pair ports {A Y VDDH VDDL VSS} inputs {A VDDH} outputs {Y {!A}} \
        liberty_function {Y "!A"} family hv_gate
    set corner [char::corner $char::limits typ_1p2V_3p3V_25C]
    set stack [file join $root tests cases stacked_pair.spice]

    set lines [list "library (stacked_pair) \{" "  leakage_power_unit : \"1pW\";" \
        "  cell (stacked_pair) \{"]
    foreach {supply type} {VDDH primary_power VDDL primary_power VSS primary_ground} {
        lappend lines "    pg_pin ($supply) \{" "      pg_type : $type;" "      voltage_name : $supply;" "    \}"
    }
    foreach vector [char::vectors stacked_pair] {
        set power [char::leakage_job [file join $scratch stacked_char [char::code $vector]] \
            stacked_pair $corner $vector [char::read_netlist $stack stacked_pair]]
        set total 0.0
        foreach {supply value} $power {
            set total [expr {$total + $value}]
        }
        lappend lines "    leakage_power () \{" "      when : \"[char::when_string $vector]\";" \
            "      value : [format %.6g $total];" "    \}"
    }
    lappend lines "    pin (A) \{" "      direction : input;" "      related_power_pin : VDDH;" "    \}" \
        "    pin (Y) \{" "      direction : output;" "      function : \"!A\";" "    \}" "  \}" "\}"
    set path [write_liberty stacked_pair [join $lines \n]\n]
    expr {[figure [run_bench stacked_pair $path $stack] worst_error_pct] <= 5}
} -result 1

# inputs that must fail with a message

test missing-liberty {a missing Liberty fails} -body {
    run_bench missing_liberty [file join $scratch none.lib]
} -match glob -result {1 {leakage_op: cannot read the Liberty *none.lib*}}

test garbled-liberty {a file that is not Liberty fails} -body {
    run_bench garbled_liberty [file join $root tests cases limits_good.toml]
} -match glob -result {1 {leakage_op: *cannot be read as Liberty*}}

test missing-netlist {a missing netlist fails} -body {
    run_bench missing_netlist $typical [file join $scratch none.spice]
} -match glob -result {1 {leakage_op: cannot read the netlist *none.spice*}}

test no-subckt {a Liberty cell with no subckt in the netlist fails} -body {
    run_bench no_subckt $typical [file join $root tests cases stacked_pair.spice]
} -match glob -result {1 {leakage_op: the netlist * has no subckt for ts33_inv_1, *}}

test when-with-or {a when with | in it fails} -body {
    set groups [lmap group [leakage_of $liberty_text ts33_inv_2] {
        lset group 0 [string map {!A A|!A} [lindex $group 0]]
    }]
    set path [write_liberty when_or [with_leakage $liberty_text ts33_inv_2 $groups]]
    run_bench when_or $path
} -match glob -result {1 {leakage_op: *when_or.lib: ts33_inv_2: cannot read the when 'A|!A'*}}

# Leakage values and states that must fail before any operating point

foreach {name value} {nan nan inf inf negative_inf -inf} {
    test value-$name "a leakage value of $value fails" -body {
        set groups [lmap group [leakage_of $liberty_text ts33_inv_1] {
            if {[lindex $group 0] eq "A"} {
                lset group 1 $value
            }
            set group
        }]
        run_bench value_$name [write_liberty value_$name [with_leakage $liberty_text ts33_inv_1 $groups]]
    } -match glob -result [list 1 "leakage_op: *value_$name.lib: ts33_inv_1: leakage when 'A' is $value, not a finite number"]
}

test missing-state {a logic cell without one of its states fails} -body {
    set groups [lmap group [leakage_of $liberty_text ts33_isolo_1] {
        if {[lindex $group 0] eq "A&!ISO"} continue
        set group
    }]
    run_bench missing_state [write_liberty missing_state [with_leakage $liberty_text ts33_isolo_1 $groups]]
} -match glob -result {1 {leakage_op: *missing_state.lib: ts33_isolo_1: has no leakage_power group when 'A&!ISO'}}

# A group per supply pin, as the writer once gave, is refused: report_power misreads it
test group-per-supply {a leakage_power group for one supply fails} -body {
    set text [string map [list "      when : \"A\";\n" "      when : \"A\";\n      related_pg_pin : VDDH;\n"] \
        [cell_text $liberty_text ts33_inv_1]]
    set path [write_liberty group_per_supply [string map [list [cell_text $liberty_text ts33_inv_1] $text] $liberty_text]]
    run_bench group_per_supply $path
} -match glob -result {1 {leakage_op: *group_per_supply.lib: ts33_inv_1: the leakage_power group when 'A' is for VDDH alone, not the state's total}}

test doubled-group {two groups for one state fail} -body {
    set groups [leakage_of $liberty_text ts33_inv_1]
    lappend groups [lindex $groups end]
    run_bench doubled_group [write_liberty doubled_group [with_leakage $liberty_text ts33_inv_1 $groups]]
} -match glob -result {1 {leakage_op: *doubled_group.lib: ts33_inv_1: two leakage_power groups when 'A'}}

test no-groups {a logic cell with no leakage_power group fails} -body {
    run_bench no_groups [write_liberty no_groups [with_leakage $liberty_text ts33_inv_2 {}]]
} -match glob -result {1 {leakage_op: *no_groups.lib: ts33_inv_2: has no leakage_power group}}

test missing-cell {a cell of the netlist that the Liberty lacks fails} -body {
    run_bench missing_cell [write_liberty missing_cell [without_cell $liberty_text ts33_inv_2]]
} -match glob -result {1 {leakage_op: the netlist * holds ts33_inv_2, which *missing_cell.lib gives no leakage for}}

cleanupTests
