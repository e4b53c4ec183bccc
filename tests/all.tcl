# Runs each tests/*.test file (or those named) in its own tclsh and ends with a count line.
# A failing test listed in signoff/pending as tests:FILE:TEST is a listed miss, which is
# printed and does not fail the run; a listed miss that passes fails it, so its row goes.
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
    set failing [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set failing [lsort -unique [lmap {whole test} $failing {set test}]]
    set expected [expr {[dict exists $listed $name] ? [dict get $listed $name] : {}}]
    foreach test $failing {
        if {$test in $expected} {
            puts "$name: $test is a listed miss"
            incr misses
            incr fail -1
        }
    }
    foreach test $expected {
        if {$test ni $failing} {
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
