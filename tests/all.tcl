# Runs each tests/*.test file in its own tclsh and ends with a count line; exits 1 on any failure
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -directory $here *.test]]
if {[llength $argv] > 0} {
    set files [lmap name $argv {file join $here $name}]
}

set passed 0
set failed 0
foreach file $files {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    # a file that crashed or printed no count is one failure
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)$" \
            $output -> total pass skip fail] || $total == 0} {
        puts "$name: no count line, or no test ran"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
