# Runs each tests/*.test file (or those named) in its own tclsh and ends with a count line.
# A test listed in signoff/pending as tests:FILE:TEST that gives a wrong result is a listed
# miss, which is printed and does not fail the run. A listed test that raises an error, or
# that passes, fails the run.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name}]
}

set listed {}
set channel [open [file join [file dirname $here] signoff pending]]
foreach line [split [read $channel] \n] {
    if {[regexp {^tests:(\S+):(\S+)\s+\S} $line -> file name]} {
        dict lappend listed $file $name
    }
}
close $channel

# Names of the failed tests in tcltest's report, each with whether it failed only by a
# wrong result: a result other than the one expected, or a normal end where an error
# was expected, and no error raised by the test itself
proc failures {output} {
    set lines [split $output \n]
    set found {}
    set index 0
    foreach line $lines {
        if {[regexp {^==== (\S+) FAILED$} $line -> test]} {
            set pattern "^==== [regsub -all {\W} $test {\\&}] .*FAILED\$"
            set start [lindex [lsearch -all -regexp [lrange $lines 0 $index-1] $pattern] end]
            set wrong 0
            if {$start ne ""} {
                set body [lrange $lines $start $index]
                set wrong [expr {[lsearch -regexp $body {^---- (Result should have been|Test completed normally)}] >= 0
                    && [lsearch -regexp $body {^---- (Test generated error|Test setup failed|Test cleanup failed)}] < 0}]
            }
            dict set found $test $wrong
        }
        incr index
    }
    return $found
}

set passed 0
set failed 0
set misses 0
foreach file $files {
    set name [string range $file [string length $here/] end]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    # a file that crashed or printed no count is one failure
    if {![regexp -line "^[file tail $name]:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)$" \
            $output -> total pass skip fail] || $total == 0} {
        puts "$name: no count line, or no test ran"
        incr failed
        continue
    }
    set failing [failures $output]
    set expected [expr {[dict exists $listed $name] ? [dict get $listed $name] : {}}]
    dict for {test wrong} $failing {
        if {$test ni $expected} {
            continue
        }
        if {$wrong} {
            puts "$name: $test is a listed miss"
            incr misses
            incr fail -1
        } else {
            puts "$name: $test is listed as a miss in signoff/pending, but it raised an error rather than giving a wrong result"
        }
    }
    foreach test $expected {
        if {![dict exists $failing $test]} {
            puts "$name: $test is listed as a miss in signoff/pending but passed or did not run; remove its row"
            incr fail
        }
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
if {$misses > 0} {
    puts "$misses listed misses, in signoff/pending"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
