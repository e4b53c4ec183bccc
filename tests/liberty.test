# Arc figures, job results and Liberty assembly on missing, stale and impossible input
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set built $char::build
set scratch [file join $root build test liberty]
file delete -force $scratch
file mkdir $scratch
set corners [list typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C]

proc case {name} {
    return [file join $::root tests cases $name]
}

# arc figures from raw results

char::family hv_gate {0.2} {0.005}
set times [char::edge_times 0.2 0.005 5.0]
set t1 [expr {[dict get $times t1] * 1e-9}]
set t2 [expr {[dict get $times t2] * 1e-9}]
set window [expr {[dict get $times t2] - [dict get $times t1]}]

# One grid point of ts33_inv_1: A rises at t1 and Y falls, A falls at t2 and Y rises
proc raw {args} {
    set results [dict create \
        d1_Y_0_0 60e-12 lo1_Y_0_0 [expr {$::t1 + 100e-12}] hi1_Y_0_0 [expr {$::t1 + 40e-12}] end1_Y_0_0 0.001 \
        d2_Y_0_0 80e-12 lo2_Y_0_0 [expr {$::t2 + 50e-12}] hi2_Y_0_0 [expr {$::t2 + 120e-12}] end2_Y_0_0 3.299]
    foreach index {1 2} {
        foreach supply {VDDH VDDL} {
            dict set results q${index}_${supply}_0_0 -1e-14
        }
    }
    return [dict merge $results $args]
}

proc arc {args} {
    char::arc_figures ts33_inv_1 [char::corner $char::limits typ_1p2V_3p3V_25C] A \
        {rise {Y fall} fall {Y rise}} [raw {*}$args]
}

proc rounded {figures output edge} {
    lmap figure {delay slew} {format %.4f [dict get $figures $output $edge $figure 0_0]}
}

test arc-figures {delay and slew of both edges in ns} -body {
    set figures [arc]
    list [rounded $figures Y fall] [rounded $figures Y rise]
} -result {{0.0600 0.0600} {0.0800 0.0700}}

test arc-delay-negative {an output that crosses before its input fails} -body {
    arc d1_Y_0_0 -1e-12
} -returnCodes error -match glob -result "ts33_inv_1 Y after A rise at slew 0.2 ns, load 0.005 pF: delay -0.001 ns lies outside*"

test arc-delay-zero {a delay of zero fails} -body {
    arc d2_Y_0_0 0
} -returnCodes error -match glob -result "*Y after A fall*: delay 0 ns lies outside*"

test arc-delay-inside-window {a delay just inside the edge's window is kept} -body {
    format %.3f [dict get [arc d1_Y_0_0 [expr {($window - 0.01) * 1e-9}]] Y fall delay 0_0]
} -result [format %.3f [expr {$window - 0.01}]]

test arc-delay-past-window {a delay just past the edge's window fails} -body {
    arc d1_Y_0_0 [expr {($window + 0.01) * 1e-9}]
} -returnCodes error -match glob -result "*delay * ns lies outside the edge's window of 0 to * ns"

test arc-slew-swapped {a falling output whose 20% comes before its 80% fails} -body {
    arc lo1_Y_0_0 [expr {$t1 + 40e-12}] hi1_Y_0_0 [expr {$t1 + 100e-12}]
} -returnCodes error -match glob -result "*Y after A rise*: slew -0.06 ns lies outside*"

test arc-slew-swapped-rise {a rising output whose 80% comes before its 20% fails} -body {
    arc lo2_Y_0_0 [expr {$t2 + 120e-12}] hi2_Y_0_0 [expr {$t2 + 50e-12}]
} -returnCodes error -match glob -result "*Y after A fall*: slew -0.07 ns lies outside*"

test arc-slew-zero {a slew of zero fails} -body {
    arc hi2_Y_0_0 [expr {$t2 + 50e-12}]
} -returnCodes error -match glob -result "*slew 0 ns lies outside*"

test arc-not-settled {an output 10.1% from its rail at the next edge fails} -body {
    arc end1_Y_0_0 0.3333
} -returnCodes error -match glob -result "*Y after A rise* is at 0.3333 V, more than 10.0% of 3.3 V from 0.0 V"

# Edge energy on a made-up VDDH current: 5 uA standing in one input state and none in the
# other, and 20 fC of switching charge. Y falls on A's rising edge at t1 and rises on its
# falling edge at t2; a ramp of 1/3 ns crosses 50% after 1/6 ns, so the state before an
# edge stands 1/6 ns and the state after it the rest of the window. Worked by hand at
# 3.3 V, in pJ: the 20 fC alone give 0.066 on either edge; on the rising output the load's
# CV^2 of 0.005 pF at 3.3 V, 0.05445 pJ, comes off as well.
set cross [expr {[dict get $times ramp] / 2.0}]
proc made_up {low high} {
    # A rises from the low state into the high one, then falls back
    set rising [expr {-(20e-15 + $low * $::cross * 1e-9 + $high * ($::window - $::cross) * 1e-9)}]
    set falling [expr {-(20e-15 + $high * $::cross * 1e-9 + $low * ($::window - $::cross) * 1e-9)}]
    set figures [arc q1_VDDH_0_0 $rising q1_VDDL_0_0 0 q2_VDDH_0_0 $falling q2_VDDL_0_0 0]
    # leakage results in pW, as the leakage jobs give them
    set leakage [list {A 0} [dict create VDDH [expr {$low * 3.3 * 1e12}] VDDL 0] \
                      {A 1} [dict create VDDH [expr {$high * 3.3 * 1e12}] VDDL 0]]
    set energies [char::arc_energies ts33_inv_1 [char::corner $char::limits typ_1p2V_3p3V_25C] A {} $figures $leakage]
    list [format %.6f [dict get $energies Y fall energy 0_0]] [format %.6f [dict get $energies Y rise energy 0_0]]
}

test energy-high-then-low {5 uA with A low and none with A high leave the switching energy on each edge} -body {
    made_up 5e-6 0
} -result [list 0.066000 [format %.6f [expr {0.066 - 0.05445}]]]

test energy-low-then-high {none with A low and 5 uA with A high leave the switching energy on each edge} -body {
    made_up 0 5e-6
} -result [list 0.066000 [format %.6f [expr {0.066 - 0.05445}]]]

test energy-by-hand {one supply's energy, worked by hand} -body {
    # 1 V, 10 fC in a 10 ns window crossing at 2 ns: 1 uA before, 0.5 uA after
    format %.4g [char::supply_energy 1.0 -10e-15 1e-6 0.5e-6 0 2 10]
} -result [format %.4g [expr {10e-15 - 1e-6 * 2e-9 - 0.5e-6 * 8e-9}]]

test energy-states-swapped {the states' currents taken the wrong way round give another energy} -body {
    # 5 uA before a rising edge of A and none after, read as none before and 5 uA after
    set right [char::supply_energy 3.3 [expr {-(20e-15 + 5e-6 * $cross * 1e-9)}] 5e-6 0 0 $cross $window]
    set wrong [char::supply_energy 3.3 [expr {-(20e-15 + 5e-6 * $cross * 1e-9)}] 0 5e-6 0 $cross $window]
    list [format %.4f [expr {$right * 1e12}]] [expr {abs($wrong - $right) * 1e12 > 0.1}]
} -result {0.0660 1}

test energy-no-state {an arc whose state has no leakage result stops the writer} -body {
    char::arc_energies ts33_inv_1 [char::corner $char::limits typ_1p2V_3p3V_25C] A {} [arc] [list {A 0} {VDDH 1 VDDL 1}]
} -returnCodes error -result {ts33_inv_1: no leakage result for the state A}

test energy-no-charge {an arc without the charges of an edge stops the writer} -body {
    set figures [arc]
    dict unset figures Y rise charge
    char::arc_energies ts33_inv_1 [char::corner $char::limits typ_1p2V_3p3V_25C] A {} $figures \
        [list {A 0} {VDDH 1 VDDL 1} {A 1} {VDDH 1 VDDL 1}]
} -returnCodes error -result {ts33_inv_1: the arc from A in side state {} has no charges for Y rise}

source [file join $root char cells.tcl]

# jobs

# A project of jobs for ts33_inv_1 in the scratch folder, planned from the built netlist
proc inverter_jobs {name} {
    set char::build [file join $::scratch $name]
    file mkdir [file join $char::build extracted]
    file copy -force [file join $::built extracted ts33_inv_1.spice] [file join $char::build extracted]
    char::plan ts33_inv_1
    return [file join $char::build char ts33_inv_1 typ_1p2V_3p3V_25C capacitance_A]
}

test plan-delete-on-error {the job makefile deletes a target whose job failed} -body {
    inverter_jobs plan
    lindex [split [char::read_file [file join $char::build char jobs.mk]] \n] 1
} -result {.DELETE_ON_ERROR:}

test job-rerun-fails {a job re-run on a netlist that now fails leaves no result} -body {
    set folder [inverter_jobs rerun]
    char::run_job $folder
    set before [file exists [file join $folder result]]
    file copy -force [case netlist_unknown_model.spice] [file join $char::build extracted ts33_inv_1.spice]
    set failed [catch {char::run_job $folder} message]
    list $before $failed [regexp {nokit_nmos} $message] [glob -nocomplain -tails -directory $folder result*]
} -result {1 1 1 {}}

# Liberty assembly on a copy of the built results

proc results_copy {name} {
    set char::build [file join $::scratch $name]
    file mkdir $char::build
    foreach part {char extracted lef lib} {
        exec cp -a [file join $::built $part] $char::build
    }
    return [file join $char::build char]
}

proc result_path {cell corner job} {
    file join $char::build char $cell $corner $job result
}

proc set_result {cell corner job text} {
    set path [result_path $cell $corner $job]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc libraries {} {
    lsort [glob -nocomplain -tails -directory [file join $char::build lib] *]
}

test assemble-whole {the copied results give the built Liberty again} -body {
    results_copy whole
    char::assemble [dict keys $char::cells] $corners
    lmap corner $corners {
        string equal [char::read_file [file join $char::build lib ts33_$corner.lib]] \
            [char::read_file [file join $built lib ts33_$corner.lib]]
    }
} -result {1 1}

test assemble-missing-result {a job with no result stops the writer and leaves no Liberty} -body {
    results_copy missing
    file delete [result_path ts33_inv_1 typ_1p2V_3p3V_25C leakage_A1]
    list [catch {char::assemble [dict keys $char::cells] $corners} message] $message [libraries]
} -match glob -result {1 {no result in *ts33_inv_1/typ_1p2V_3p3V_25C/leakage_A1: its job has not run or has failed} {}}

test assemble-empty-result {an empty result stops the writer} -body {
    results_copy empty
    set_result ts33_inv_1 typ_1p2V_3p3V_25C leakage_A1 ""
    char::assemble [dict keys $char::cells] $corners
} -returnCodes error -match glob -result {the result in *leakage_A1 is empty or cannot be read}

test assemble-stale-result {a result older than its netlist stops the writer} -body {
    results_copy stale
    set netlist [file join $char::build extracted ts33_inv_1.spice]
    file mtime [result_path ts33_inv_1 typ_1p2V_3p3V_25C leakage_A1] [expr {[file mtime $netlist] - 10}]
    char::assemble [dict keys $char::cells] $corners
} -returnCodes error -match glob -result {the result in *leakage_A1 is older than *}

test assemble-one-supply {a leakage result cut to one supply stops the writer} -body {
    results_copy one_supply
    set_result ts33_inv_1 typ_1p2V_3p3V_25C leakage_A1 "VDDH 0.880456"
    list [catch {char::assemble [dict keys $char::cells] $corners} message] $message [libraries]
} -result {1 {ts33_inv_1 at typ_1p2V_3p3V_25C: leakage state A gives supplies {VDDH}, not {VDDH VDDL}} {}}

test assemble-negative-leakage {a negative leakage stops the writer} -body {
    results_copy negative
    set_result ts33_inv_1 typ_1p2V_3p3V_25C leakage_A1 "VDDH -0.880456 VDDL 0.0"
    char::assemble [dict keys $char::cells] $corners
} -returnCodes error -result {ts33_inv_1 at typ_1p2V_3p3V_25C: leakage of state A from VDDH is '-0.880456', not a finite number of at least 0}

test assemble-zero-leakage {a leakage of exactly zero from a supply with no device is written} -body {
    results_copy zero_leakage
    set_result ts33_inv_1 typ_1p2V_3p3V_25C leakage_A1 "VDDH 0.880456 VDDL 0.0"
    char::assemble [dict keys $char::cells] $corners
    libraries
} -result [lmap corner [lsort $corners] {string cat ts33_ $corner .lib}]

test assemble-nan-leakage {a leakage that is not a number stops the writer} -body {
    results_copy nan_leakage
    set_result ts33_inv_2 slow_1p08V_3p0V_125C leakage_A0 "VDDH NaN VDDL 0.0"
    char::assemble [dict keys $char::cells] $corners
} -returnCodes error -match glob -result {ts33_inv_2 at slow_1p08V_3p0V_125C: leakage of state !A from VDDH is 'NaN'*}

test assemble-zero-capacitance {a capacitance of zero stops the writer} -body {
    results_copy zero_capacitance
    set_result ts33_lsup_cc_1 typ_1p2V_3p3V_25C capacitance_A "rise 0 fall 0.0021"
    char::assemble [dict keys $char::cells] $corners
} -returnCodes error -result {ts33_lsup_cc_1 at typ_1p2V_3p3V_25C: no positive rise capacitance of A}

test assemble-short-table {an arc result with a grid point missing stops the writer} -body {
    results_copy short_table
    set path [result_path ts33_inv_1 typ_1p2V_3p3V_25C arc_A_none]
    set result [char::read_file $path]
    dict unset result Y rise delay 3_3
    set_result ts33_inv_1 typ_1p2V_3p3V_25C arc_A_none $result
    file mtime $path [clock seconds]
    char::assemble [dict keys $char::cells] $corners
} -returnCodes error -result {cell_rise has 15 values for a 4 by 4 grid}

test assemble-partial {a Liberty of some cells only is refused and the built ones stay} -body {
    results_copy partial
    list [catch {char::assemble ts33_inv_1 $corners} message] $message [libraries]
} -match glob -result [list 1 {a Liberty holds the whole library (*), not only ts33_inv_1} \
    [lmap corner [lsort $corners] {string cat ts33_ $corner .lib}]]

# corner lists

test corners-renamed {a limits file with the typical corner renamed stops the writer and leaves no Liberty} -body {
    results_copy renamed
    set saved $char::limits
    set char::limits [case limits_renamed.toml]
    set failed [catch {char::assemble [dict keys $char::cells] $corners} message]
    set char::limits $saved
    list $failed $message [libraries]
} -match glob -result {1 {*limits_renamed.toml names the corners {typical slow_1p08V_3p0V_125C}, but the build asks for {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C}} {}}

test corners-makefile {the Makefile's corners are the limits' and the configuration's} -body {
    regexp -line {^CORNERS := (.*)$} [char::read_file [file join $root Makefile]] -> listed
    char::check_corners $listed
} -result {}

test corners-makefile-fewer {a corner list shorter than the limits' fails} -body {
    char::check_corners typ_1p2V_3p3V_25C
} -returnCodes error -match glob -result {*ts33.limits.toml names the corners {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C}, but the build asks for {typ_1p2V_3p3V_25C}}

test config-corners {the configuration's corners in its order} -body {
    char::config_corners $char::config
} -result {typ_1p2V_3p3V_25C slow_1p08V_3p0V_125C}

test config-corner-unnamed {a corner with no name fails} -body {
    char::config_corners [case config_corner_unnamed.toml]
} -returnCodes error -match glob -result {*config_corner_unnamed.toml: a \[\[corner\]\] has no name}

test config-corner-garbled {a corner name that is not a string fails} -body {
    char::config_corners [case config_corner_garbled.toml]
} -returnCodes error -match glob -result {*config_corner_garbled.toml:5: cannot read the corner name 'typ_1p2V_3p3V_25C'}

test config-missing {a missing configuration fails} -body {
    char::config_corners [file join $scratch absent.toml]
} -returnCodes error -match glob -result {no signoff configuration at *}

cleanupTests
