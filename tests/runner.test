# tests/all.tcl: which failures a row in signoff/pending excuses
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test runner]

# all.tcl in a project of its own, with the sample file and the given pending rows;
# returns its exit status and count line, or with -output all it printed
proc run_listed {listed {what count}} {
    file delete -force $::scratch
    file mkdir [file join $::scratch tests] [file join $::scratch signoff]
    file copy [file join $::root tests all.tcl] [file join $::scratch tests all.tcl]
    file copy [file join $::root tests cases runner_sample.test] [file join $::scratch tests sample.test]
    set channel [open [file join $::scratch signoff pending] w]
    puts $channel "# rows for tests/runner.test"
    foreach test $listed {
        puts $channel "tests:sample.test:$test   listed by the test"
    }
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $::scratch tests all.tcl] sample.test 2>@1} output]
    if {$what eq "-output"} {
        return $output
    }
    return [list $status [lindex [regexp -all -inline -line {^\d+ passed, \d+ failed$} $output] end]]
}

test none-listed {three failures fail the run} -body {
    run_listed {}
} -result {1 {1 passed, 3 failed}}

test wrong-listed {a listed wrong result is a miss, the other two still fail} -body {
    run_listed {wrong}
} -result {1 {1 passed, 2 failed}}

test wrong-and-normal-end-listed {both outcome misses are excused, the error is not} -body {
    run_listed {wrong accepts}
} -result {1 {1 passed, 1 failed}}

test error-listed {a listed test that raises an error still fails the run} -body {
    run_listed {wrong accepts raises}
} -result {1 {1 passed, 1 failed}}

test error-listed-says {the run says why the listed error counts} -body {
    regexp {raises is listed as a miss in signoff/pending, but it raised an error} \
        [run_listed {wrong accepts raises} -output]
} -result 1

test passing-listed {a listed test that passes fails the run} -body {
    run_listed {wrong accepts passes}
} -result {1 {1 passed, 2 failed}}

cleanupTests
