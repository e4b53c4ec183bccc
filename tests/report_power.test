# OpenSTA's report_power leakage for every state of every logic cell against the Liberty
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests liberty_edit.tcl]
set judge [file join $root tests report_power.py]
set typical [file join $char::build lib ts33_typ_1p2V_3p3V_25C.lib]
set scratch [file join $root build test report_power]
set typical_log [file join $scratch typ_1p2V_3p3V_25C sta.log]
file delete -force $scratch
file mkdir $scratch

# Run the judge; returns its exit status and what it printed
proc report_power {args} {
    set status [catch {exec python3 $::judge {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc run_sta {name liberty args} {
    report_power run $liberty [file join $::scratch $name] {*}$args
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    char::write_file $path $text
    return $path
}

proc figures {output} {
    set figures {}
    foreach {line instance given liberty} [regexp -all -inline -line {^figure (\S+) (\S+) (\S+)$} $output] {
        dict set figures $instance $given
    }
    return $figures
}

# The Liberty's text with one state's value scaled
proc scaled {text cell when factor} {
    lassign [liberty_cell $text $cell] start end
    set body [string range $text $start $end]
    set pattern "(when : \"[regsub -all {\W} $when {\\&}]\";\n      value : )(\[^;\]+);"
    if {![regexp $pattern $body -> head value]} {
        error "no leakage_power group of $cell when $when"
    }
    set body [string map [list "$head$value;" "$head[format %.6g [expr {$value * $factor}]];"] $body]
    string replace $text $start $end $body
}

set liberty_text [char::read_file $typical Liberty]

# every corner's built Liberty, one OpenSTA run each

set corner_figures {}
foreach corner [char::corners $char::limits] {
    set name [dict get $corner name]
    test duty-$name "every state's leakage set by duty agrees with the Liberty within 1% at $name" -body {
        lassign [run_sta $name [file join $char::build lib ts33_$name.lib] --figures] status output
        dict set corner_figures $name [figures $output]
        list $status [lindex [split $output \n] end]
    } -match glob -result {0 {report_power: 12 states within 1% of *}}
}

test case-analysis {set_case_analysis gives the same leakage as duty, state by state} -body {
    lassign [run_sta case $typical --case --figures] status output
    if {$status != 0} {
        error $output
    }
    set duty [dict get $corner_figures typ_1p2V_3p3V_25C]
    set misses {}
    dict for {instance given} [figures $output] {
        set reference [dict get $duty $instance]
        if {abs($given - $reference) > 0.01 * abs($reference)} {
            lappend misses "$instance $given $reference"
        }
    }
    list [dict size [figures $output]] [dict size $duty] $misses
} -result {12 12 {}}

# A group per supply, as the writer gave at f4e0ec3. report_power reads 15.5 uW of
# ts33_lsup_se_1 with A low, where the Liberty gives 2.28 pW.
test old-form {the Liberty in its old per-supply form fails, naming ts33_lsup_se_1} -body {
    lassign [run_sta old_form [file join $root tests cases ts33_typ_f4e0ec3.lib]] status output
    list $status [regexp -line {^report_power: .*: ts33_lsup_se_1 when '!A': report_power gives 1\.547490e-05 W} $output]
} -result {1 1}

# Cases judged against the typical run's log. The judge spends a second on its
# imports, so every case goes through one run of it, the first time one is asked for.
# Returns the lines that name the case's own file.
proc judged {name} {
    global judged
    if {![info exists judged]} {
        set log [char::read_file $::typical_log "OpenSTA log"]
        set pairs {}
        foreach factor {1.015 1.005 0.985 0.995} {
            lappend pairs [write_case scaled_$factor.lib [scaled $::liberty_text ts33_isolo_1 A&!ISO $factor]] \
                $::typical_log
        }
        lappend pairs [write_case negative_state.lib [scaled $::liberty_text ts33_isolo_1 A&!ISO -1]] $::typical_log
        foreach {case text} [list \
                missing_instance.log [regsub -line {^.* ts33_lsup_se_1_A1\n} $log ""] \
                garbled_line.log [regsub -line {^(.*) \S+ (\S+ ts33_inv_2_A0)$} $log {\1 n/a \2}] \
                warning_line.log "Warning 1164: ts33.lib line 2, unknown delay_model bogus.\n$log" \
                empty_log.log ""] {
            lappend pairs $::typical [write_case $case $text]
        }
        lappend pairs [file join $::scratch missing_liberty.lib] $::typical_log
        set judged [lindex [report_power judge {*}$pairs] 1]
    }
    lsearch -all -inline -regexp [split $judged \n] "/[regsub -all {\W} $name {\\&}]\\.(lib|log)\\M"
}

# Limits on either side of 1%. The error is taken against the Liberty's figure, so with
# the Liberty's value scaled by 1.015 STA is 1.48% low, and by 0.985 1.52% high.

foreach {factor fails} {1.015 1 1.005 0 0.985 1 0.995 0} {
    test scaled-$factor "the Liberty's A&!ISO of ts33_isolo_1 scaled by $factor [expr {$fails ? "fails" : "passes"}]" -body {
        set lines [judged scaled_$factor]
        list [llength [lsearch -all -regexp $lines {: ts33_isolo_1 when 'A&!ISO': report_power gives .*% off$}]] \
            [llength [lsearch -all -regexp $lines {: 12 states within 1% of }]]
    } -result [expr {$fails ? {1 0} : {0 1}}]
}

# A negative state would be judged equal to OpenSTA's figure, which reads the same Liberty
test negative-state {a Liberty state below 0 fails, naming it} -body {
    judged negative_state
} -match glob -result {{report_power: *negative_state.lib: ts33_isolo_1: leakage when 'A&!ISO' is -*, below 0}}

# a report with a fault

test missing-instance {a report without one instance fails, naming it} -body {
    judged missing_instance
} -match glob -result {{report_power: *missing_instance.log: no report line for ts33_lsup_se_1_A1}}

test garbled-line {a leakage figure that is no number fails} -body {
    judged garbled_line
} -match glob -result {{report_power: *garbled_line.log line *: cannot read '* n/a * ts33_inv_2_A0'}}

test warning-line {a warning anywhere in the log fails} -body {
    judged warning_line
} -match glob -result {{report_power: *warning_line.log line 1: OpenSTA says 'Warning 1164: *'}}

test empty-log {a log with no report fails} -body {
    judged empty_log
} -match glob -result {{report_power: *empty_log.log holds no whole report}}

test missing-liberty {a missing Liberty fails} -body {
    judged missing_liberty
} -match glob -result {{report_power: cannot read the Liberty *missing_liberty.lib*}}

# OpenSTA runs with a fault

test sta-warning {a Liberty that OpenSTA warns about fails} -body {
    set text [string map {"delay_model : table_lookup;" "delay_model : bogus;"} $liberty_text]
    set path [write_case sta_warning.lib $text]
    run_sta sta_warning $path
} -match glob -result {1 {report_power: *sta.log line 1: OpenSTA says 'Warning * unknown delay_model bogus.'}}

# OpenSTA 3.1 warns of the unknown port and then crashes
test sta-exit {OpenSTA ending with a fault fails} -body {
    set path [write_case sta_exit.lib [string map {{function : "A&!ISO";} {function : "A&!NONE";}} $liberty_text]]
    run_sta sta_exit $path
} -match glob -result {1 {report_power: OpenSTA * on *sta_exit.lib, see *sta.log*}}

test sta-missing {a missing OpenSTA program fails} -body {
    run_sta sta_missing $typical --sta nosta
} -match glob -result {1 {report_power: cannot run OpenSTA (nosta): *}}

cleanupTests
