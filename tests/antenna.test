# Antenna rules of the kit's deck on the routed block, on generated gates, and the report reader
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root block antenna.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test antenna]
file delete -force $scratch
file mkdir $scratch

namespace eval antenna {variable sourced 1}
source $script
set kit_deck $antenna::deck

# The command's exit status and output lines
proc command {args} {
    set failed [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set status 0
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [split $output \n]
}

# The check's line, or its error, with the deck given
proc check_with {deck gds topcell folder} {
    set antenna::deck $deck
    catch {antenna::check $gds $topcell [file join $::scratch $folder]} line
    set antenna::deck $::kit_deck
    return $line
}

# gates of our own
foreach {name length} {wire_past 51.52 wire_inside 51.48} {
    exec python3 [file join $cases antenna_wire.py] [file join $scratch $name.gds] $length
}

# Stands in for run_drc.py: copies STUB_REPORT, when set, into the run folder and
# exits with STUB_STATUS
set stub [file join $scratch stub.py]
set channel [open $stub w]
puts $channel {import os
import shutil
import sys

folder = [argument.split("=", 1)[1] for argument in sys.argv if argument.startswith("--run_dir=")][0]
os.makedirs(folder, exist_ok=True)
if os.environ.get("STUB_REPORT"):
    shutil.copy(os.environ["STUB_REPORT"], os.path.join(folder, "stub_ts33_block_antenna.lyrdb"))
status = int(os.environ.get("STUB_STATUS", "0"))
if status:
    print("ERROR: stub failed")
sys.exit(status)}
close $channel

proc stub {report status folder} {
    set ::env(STUB_REPORT) $report
    set ::env(STUB_STATUS) $status
    set line [check_with $::stub $::scratch/wire_inside.gds ts33_block $folder]
    unset ::env(STUB_REPORT) ::env(STUB_STATUS)
    return $line
}

# kit's deck

test routed {the routed block breaks no antenna rule} -body {
    command $root/build/block/ts33_block.gds ts33_block $scratch/routed
} -result {0 {{antenna: 0 violations in 31 rules checked on ts33_block}}}

test wire-past {a gate of 0.13 um2 on 26.01 um2 of Metal1 and Metal2 breaks Ant.b at 200.08 and every cumulative step above} -body {
    command $scratch/wire_past.gds antenna_wire $scratch/past
} -result {1 {{antenna: 6 violations of 6 rules on antenna_wire, first Ant.b_Metal2 at x 0.435 to 0.565, y 0 to 1 um}}}

test wire-inside {the same gate on 25.99 um2 stays inside Ant.b at 199.92} -body {
    command $scratch/wire_inside.gds antenna_wire $scratch/inside
} -result {0 {{antenna: 0 violations in 31 rules checked on antenna_wire}}}

test gds-missing {a GDS that is not there fails before the deck runs} -body {
    command $scratch/absent.gds antenna_wire $scratch/absent
} -match glob -result {1 {{antenna: cannot run: no GDS */absent.gds}}}

test topcell-missing {a topcell that the GDS does not hold fails with the deck's error} -body {
    command $scratch/wire_inside.gds ts33_block $scratch/topcell
} -result {1 {{antenna: cannot run: run_drc.py exited 1: 'source': Cell name ts33_block not found in input layout}}}

test usage {without three arguments the command prints its usage and exits 1} -body {
    command $scratch/wire_inside.gds antenna_wire
} -result {1 {{usage: tclsh block/antenna.tcl GDS TOPCELL RUN_FOLDER}}}

# runs that cannot complete

test deck-missing {no run_drc.py is a failure} -body {
    check_with $scratch/kit/run_drc.py $scratch/wire_inside.gds antenna_wire no_deck
} -match glob -result {antenna: cannot run: no run_drc.py at */kit/run_drc.py}

test pdk-unset {no PDK_ROOT is a failure} -body {
    check_with {} $scratch/wire_inside.gds antenna_wire no_kit
} -result {antenna: cannot run: PDK_ROOT is not set, so there is no run_drc.py}

test python-missing {a Python that is not there is a failure} -setup {
    set antenna::python $scratch/absent_python
} -body {
    check_with $stub $scratch/wire_inside.gds antenna_wire no_python
} -cleanup {
    set antenna::python python3
} -match glob -result {antenna: cannot run: run_drc.py did not run: couldn't execute *absent_python*}

test stub-clean {a clean report and exit 0 pass} -body {
    stub $cases/antenna_clean.lyrdb 0 stub_clean
} -result {antenna: 0 violations in 3 rules checked on ts33_block}

test stub-no-report {exit 0 without a report fails} -body {
    stub {} 0 stub_none
} -match glob -result {antenna: cannot run: no report in */stub_none}

test stub-stale {a report of an earlier run in the folder is not read} -body {
    stub $cases/antenna_clean.lyrdb 0 stub_stale
    stub {} 0 stub_stale
} -match glob -result {antenna: cannot run: no report in */stub_stale}

test stub-exit {a non-zero exit without a report fails with the deck's error} -body {
    stub {} 2 stub_exit
} -result {antenna: cannot run: run_drc.py exited 2: stub failed}

test stub-exit-clean {a non-zero exit beside a clean report fails} -body {
    stub $cases/antenna_clean.lyrdb 1 stub_exit_clean
} -result {antenna: cannot run: run_drc.py exited 1, but its report holds no violation: stub failed}

test stub-violations {violations with exit 0 fail, naming the cell of the first} -body {
    stub $cases/antenna_violations.lyrdb 0 stub_violations
} -result {antenna: 2 violations of 2 rules on ts33_block, first Ant.b_Metal2 at x 0.435 to 0.565, y 0 to 1 um in cell ts33_inv_1}

test stub-garbled {a report cut short fails} -body {
    stub $cases/antenna_cut.lyrdb 0 stub_garbled
} -match glob -result {antenna: cannot run: report */stub_ts33_block_antenna.lyrdb: *}

# reports

test read-clean {the rules of a clean report are read in order} -body {
    antenna::read_report $cases/antenna_clean.lyrdb ts33_block
} -result {rules {Ant.a Ant.b_Metal2 Ant.e_Metal2} violations {}}

test read-violations {each item gives its rule, its cell and the box of its polygon} -body {
    antenna::read_report $cases/antenna_violations.lyrdb ts33_block
} -result {rules {Ant.a Ant.b_Metal2 Ant.e_Metal2} violations {{Ant.b_Metal2 ts33_inv_1 {0.435 0 0.565 1}} {Ant.a ts33_block {20.1 3.2 21 4}}}}

test read-missing {a report that is not there is an error} -body {
    antenna::read_report $cases/antenna_absent.lyrdb ts33_block
} -returnCodes error -match glob -result {no report */antenna_absent.lyrdb}

test read-empty {an empty report is an error} -body {
    antenna::read_report $cases/antenna_empty.lyrdb ts33_block
} -returnCodes error -match glob -result {report */antenna_empty.lyrdb is empty}

test read-cut {a report cut off inside an item is an error} -body {
    antenna::read_report $cases/antenna_cut.lyrdb ts33_block
} -returnCodes error -match glob -result {report */antenna_cut.lyrdb: not XML: error "no element found" at line 53 character 13}

test read-no-categories {a report without categories is an error} -body {
    antenna::read_report $cases/antenna_no_categories.lyrdb ts33_block
} -returnCodes error -match glob -result {report *: <report-database> holds 0 <categories>, not one}

test read-no-cells {a report without cells is an error} -body {
    antenna::read_report $cases/antenna_no_cells.lyrdb ts33_block
} -returnCodes error -match glob -result {report *: <report-database> holds 0 <cells>, not one}

test read-no-items {a report without items is an error, not a pass} -body {
    antenna::read_report $cases/antenna_no_items.lyrdb ts33_block
} -returnCodes error -match glob -result {report *: <report-database> holds 0 <items>, not one}

test read-no-shape {an item without a polygon is an error} -body {
    antenna::read_report $cases/antenna_no_shape.lyrdb ts33_block
} -returnCodes error -match glob -result {report *: item 1 of rule Ant.b_Metal2 has no shape}

test read-bad-point {a polygon point that is not a number is an error} -body {
    antenna::read_report $cases/antenna_bad_point.lyrdb ts33_block
} -returnCodes error -match glob -result {report *: cannot read the point "0.435,one"}

test read-unlisted-rule {an item of a rule the report does not list is an error} -body {
    antenna::read_report $cases/antenna_unlisted_rule.lyrdb ts33_block
} -returnCodes error -match glob -result {report *: item 1 is of rule Ant.b_Metal9, which is not listed}

test read-main-deck {a report of the kit's main deck is an error} -body {
    antenna::read_report $cases/antenna_main_deck.lyrdb ts33_block
} -returnCodes error -match glob -result {report *: written by "drc: script='*/ihp-sg13g2.drc'", not the antenna deck}

test read-other-top {a report of another top cell is an error} -body {
    antenna::read_report $cases/antenna_clean.lyrdb ts33_inv_1
} -returnCodes error -match glob -result {report *: top cell ts33_block, not ts33_inv_1}

cleanupTests
