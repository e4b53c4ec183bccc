# char/specify.py on the typical Liberty and on variants of it
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests liberty_edit.tcl]
set specify [file join $root char specify.py]
set typical [file join $char::build lib ts33_typ_1p2V_3p3V_25C.lib]
set model [file join $root verilog ts33_isolo_1.v]
set scratch [file join $root build test specify]
file delete -force $scratch
file mkdir $scratch
set liberty_text [char::read_file $typical Liberty]

# Exit status, count of lines printed, what was printed, and files written under the output's name
proc run_specify {name liberty {model ""}} {
    if {$model eq ""} {
        set model $::model
    }
    set out [file join $::scratch $name.v]
    set status [catch {exec python3 $::specify $liberty $model $out 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [llength [split $output \n]] $output [llength [glob -nocomplain $out*]]
}

proc variant {name text} {
    set path [file join $::scratch $name.lib]
    char::write_file $path $text
    return [run_specify $name $path]
}

# the project's own Liberty

test typical-liberty {every logic cell's model comes out as the build's} -body {
    set differing {}
    foreach cell {ts33_inv_1 ts33_inv_2 ts33_lsup_se_1 ts33_lsup_cc_1 ts33_isolo_1} {
        lassign [run_specify $cell $typical [file join $root verilog $cell.v]] status lines output
        set built [file join $char::build verilog $cell.v]
        if {$status != 0 || [char::read_file [file join $scratch $cell.v]] ne [char::read_file $built]} {
            lappend differing "$cell: $output"
        }
    }
    set differing
} -result {}

# arcs

test missing-arc {the isolation cell without its arc from ISO fails} -body {
    variant missing_arc [without_group $liberty_text ts33_isolo_1 timing ISO]
} -match glob -result {1 1 {specify: *missing_arc.lib: ts33_isolo_1: has no timing arc from ISO to X} 0}

test doubled-arc {two timing groups from A to X fail} -body {
    variant doubled_arc [doubled_group $liberty_text ts33_isolo_1 timing A]
} -match glob -result {1 1 {specify: *doubled_arc.lib: ts33_isolo_1: A to X has two timing groups} 0}

test missing-transition {an arc without its fall_transition fails} -body {
    variant missing_transition [without_table $liberty_text ts33_isolo_1 timing ISO fall_transition]
} -match glob -result {1 1 {specify: *missing_transition.lib: ts33_isolo_1: ISO to X has 0 fall_transition tables} 0}

# values

test negative-delay {a delay below zero at the point read fails} -body {
    variant negative_delay [with_value $liberty_text ts33_isolo_1 timing A cell_rise 1 1 -0.3]
} -match glob -result {1 1 {specify: *negative_delay.lib: ts33_isolo_1: A to X cell_rise is -0.3 at (1, 1), not positive} 0}

test zero-delay {a delay of zero at the point read fails} -body {
    variant zero_delay [with_value $liberty_text ts33_isolo_1 timing ISO cell_fall 1 1 0]
} -match glob -result {1 1 {specify: *zero_delay.lib: ts33_isolo_1: ISO to X cell_fall is 0 at (1, 1), not positive} 0}

test least-delay {a delay of 0.1 ps at the point read passes} -body {
    lassign [variant least_delay [with_value $liberty_text ts33_isolo_1 timing ISO cell_fall 1 1 0.0001]] status
    list $status [regexp {\(ISO => X\) = \(\S+, 0\.0001\);} [char::read_file [file join $scratch least_delay.v]]]
} -result {0 1}

test nan-delay {a delay that is nan fails} -body {
    variant nan_delay [with_value $liberty_text ts33_isolo_1 timing A cell_fall 1 1 nan]
} -match glob -result {1 1 {specify: *nan_delay.lib: ts33_isolo_1: a value of A to X cell_fall is nan, not a finite number} 0}

test infinite-transition {an infinite transition away from the point read fails} -body {
    variant infinite_transition [with_value $liberty_text ts33_isolo_1 timing ISO rise_transition 3 3 inf]
} -match glob -result {1 1 {specify: *infinite_transition.lib: ts33_isolo_1: a value of ISO to X rise_transition is inf, not a finite number} 0}

test small-table {a 2 by 2 table under a 4 by 4 index fails} -body {
    variant small_table [with_rows $liberty_text ts33_isolo_1 timing A cell_rise {{0.1 0.2} {0.3 0.4}}]
} -match glob -result {1 1 {specify: *small_table.lib: ts33_isolo_1: A to X cell_rise holds 2 rows of 2, 2 values under a 4 by 4 index} 0}

test short-row {a row one value short fails} -body {
    set rows [table_rows $liberty_text ts33_isolo_1 timing A cell_fall]
    lset rows 2 [lrange [lindex $rows 2] 0 end-1]
    variant short_row [with_rows $liberty_text ts33_isolo_1 timing A cell_fall $rows]
} -match glob -result {1 1 {specify: *short_row.lib: ts33_isolo_1: A to X cell_fall holds 4 rows of 4, 4, 3, 4 values under a 4 by 4 index} 0}

# inputs that must fail with one line

test missing-liberty {a missing Liberty fails} -body {
    run_specify missing_liberty [file join $scratch none.lib]
} -match glob -result {1 1 {specify: cannot read the Liberty *none.lib: *} 0}

test truncated-liberty {a Liberty cut off halfway fails} -body {
    variant truncated [string range $liberty_text 0 [expr {[string length $liberty_text] / 2}]]
} -match glob -result {1 1 {specify: *truncated.lib cannot be read as Liberty: *} 0}

test garbled-liberty {a file that is not Liberty fails} -body {
    run_specify garbled [file join $root tests cases limits_good.toml]
} -match glob -result {1 1 {specify: *limits_good.toml cannot be read as Liberty: *} 0}

test missing-cell {a Liberty without the model's cell fails} -body {
    variant missing_cell [without_cell $liberty_text ts33_isolo_1]
} -match glob -result {1 1 {specify: *missing_cell.lib: has no cell ts33_isolo_1} 0}

test missing-model {a missing Verilog model fails} -body {
    run_specify missing_model $typical [file join $scratch none.v]
} -match glob -result {1 1 {specify: cannot read the Verilog *none.v: *} 0}

cleanupTests
