# Examples of doc/using.rst: each runs and prints what the document shows; the ngspice arc agrees with the Liberty
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests examples.tcl]
set scratch [file join $root build test examples]
file delete -force $scratch
file mkdir $scratch
set document [examples::read_document]
set typical [file join $root build lib ts33_typ_1p2V_3p3V_25C.lib]
set python [exec python3 -c {import sys; print(sys.executable)}]

# each example runs once; a failed run fails every test that needs it
set outputs {}
proc output_of {example} {
    if {![dict exists $::outputs $example]} {
        dict set ::outputs $example [examples::run $example]
    }
    return [dict get $::outputs $example]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A copy of the inverter's block with every number on the line that starts with
# the given word scaled by the factor
proc doctored {name factor} {
    set block [examples::block $::document doc/examples/inv_1_arc.sp]
    lmap line $block {
        if {[lindex $line 0] eq $name} {
            set line [join [lmap word $line {
                expr {[regexp $examples::number $word] ? [format %.6g [expr {$word * $factor}]] : $word}
            }] "  "]
        }
        set line
    }
}

# the examples against the document

dict for {example command} $examples::commands {
    test example-[file tail $example] "$example prints what doc/using.rst shows" -body {
        examples::compare [examples::block $document $example] [output_of $example]
    } -result ""
}

test example-commands {the document gives each example's command as the test runs it} -body {
    examples::untold $document
} -result {}

test example-files {every file under doc/examples is an example or is named by one} -body {
    examples::unused [file join $root doc examples]
} -result {}

test example-excerpts {every excerpt in the document is still in its file} -body {
    examples::excerpts $document
} -result {}

# a Liberty that cannot be read fails inverter-liberty and every test below that needs it
if {[catch {examples::liberty_point $typical ts33_inv_1} point]} {
    set point_error $point
    set point {}
}

test inverter-liberty {the inverter's delays and transitions lie within 5% of the typical Liberty at its grid point} -body {
    if {[info exists point_error]} {
        error $point_error
    }
    examples::against_liberty [output_of doc/examples/inv_1_arc.sp] $point 5
} -result ""

# comparison with the document's block

proc inverter {} {
    examples::block $::document doc/examples/inv_1_arc.sp
}

proc shown {} {
    join [inverter] \n
}

test compare-same {the block compared with itself matches} -body {
    examples::compare [inverter] [shown]
} -result ""

test compare-spacing {columns aligned otherwise still match} -body {
    examples::compare [inverter] [join [lmap line [inverter] {join $line " "}] \n]
} -result ""

test compare-ten-percent {a number 10% above the document's fails} -body {
    examples::compare [doctored cell_rise 1.1] [shown]
} -match glob -result {line *: the document shows 'cell_rise *}

foreach {factor result} {1.011 fails 0.989 fails 1.009 matches 0.991 matches} {
    test compare-factor-$factor "a number at $factor times the run's $result, against a 1% tolerance" -body {
        expr {[examples::compare [doctored cell_fall $factor] [shown]] eq ""}
    } -result [expr {$result eq "matches"}]
}

test compare-word {a word that differs fails} -body {
    examples::compare [lreplace [inverter] 2 2 [string map {cell_fall cell_rise} [lindex [inverter] 2]]] [shown]
} -match glob -result {line 3: *}

test compare-word-for-number {a word where the document has a number fails} -body {
    examples::compare [inverter] [join [lreplace [inverter] 2 2 [lreplace [lindex [inverter] 2] 1 1 n/a]] \n]
} -match glob -result {line 3: *}

if {[catch {llength [inverter]} count]} {
    set count 0
}

test compare-missing-line {a run one line short fails} -body {
    examples::compare [inverter] [join [lrange [inverter] 0 end-1] \n]
} -match glob -result "line $count: * ($count and [expr {$count - 1}] lines)*"

test compare-extra-line {a run with one more line fails} -body {
    examples::compare [lrange [inverter] 0 end-1] [shown]
} -match glob -result "line $count: * ([expr {$count - 1}] and $count lines)*"

test compare-extra-word {a line with one more word fails} -body {
    examples::compare [inverter] "[shown] ps"
} -match glob -result "line $count: *"

test compare-empty {an empty block or run fails} -body {
    list [catch {examples::compare {} [shown]} message] $message [catch {examples::compare [inverter] ""}]
} -result [list 1 "nothing to compare: the document shows 0 lines, the run printed $count" 1]

# the document's blocks

test block-missing {a document without the example's block fails} -body {
    examples::block [string map {".. output of doc/examples/inv_1_arc.sp" ""} $document] doc/examples/inv_1_arc.sp
} -returnCodes error -result {the document holds '.. output of doc/examples/inv_1_arc.sp' 0 times, not once}

test block-twice {a document with the block twice fails} -body {
    examples::block "$document\n.. output of doc/examples/inv_1_arc.sp\n\n::\n\n    x\n" doc/examples/inv_1_arc.sp
} -returnCodes error -result {the document holds '.. output of doc/examples/inv_1_arc.sp' 2 times, not once}

test block-not-literal {a marker followed by a paragraph fails} -body {
    examples::block ".. output of doc/examples/x.ys\n\nSome text.\n" doc/examples/x.ys
} -returnCodes error -result {'.. output of doc/examples/x.ys' in the document is not followed by a '::' literal block}

test block-empty {a marker followed by an empty literal block fails} -body {
    examples::block ".. output of doc/examples/x.ys\n\n::\n\nNext paragraph.\n" doc/examples/x.ys
} -returnCodes error -result {'.. output of doc/examples/x.ys' in the document is followed by an empty block}

test block-ends {a block ends at the first unindented line and keeps its inner blank lines} -body {
    examples::block ".. output of doc/examples/x.ys\n\n::\n\n      a  1\n\n    b 2\n\nText.\n" doc/examples/x.ys
} -result {{  a  1} {} {b 2}}

test document-missing {a missing document fails} -body {
    examples::read_document [file join $scratch none.rst]
} -returnCodes error -match glob -result {no document at *none.rst}

test excerpt-stale {an excerpt with a line that its file lacks fails} -body {
    examples::excerpts ".. lines of doc/examples/two_domains_yosys.tcl\n\n::\n\n    yosys hierarchy -check -top two_domains\n    yosys abc -liberty \$ts33 \$kit\n"
} -result {{doc/examples/two_domains_yosys.tcl: yosys abc -liberty $ts33 $kit}}

test excerpt-missing-file {an excerpt of a missing file fails} -body {
    examples::excerpts ".. lines of doc/examples/none.ys\n\n::\n\n    stat\n"
} -returnCodes error -match glob -result {no document at *doc/examples/none.ys}

test untold-command {a document without the Yosys example's command fails} -body {
    examples::untold [string map {"yosys -q -c doc/examples/two_domains_yosys.tcl" "yosys -c doc/examples/two_domains_yosys.tcl"} $document]
} -result {{yosys -q -c doc/examples/two_domains_yosys.tcl}}

test unused-file {a file under the examples folder that nothing runs fails} -body {
    set folder [file join $scratch examples_folder]
    file mkdir $folder
    foreach path [glob -directory [file join $root doc examples] *] {
        file copy -force $path $folder
    }
    write [file join $folder leftover.sp] "* not run\n"
    examples::unused $folder
} -result {doc/examples/leftover.sp}

# runs that cannot give an output

test run-status {a command that exits with an error fails} -body {
    examples::execute {sh -c {echo partial; exit 3}} status
} -returnCodes error -result {status: sh exited with status 3: partial}

test run-empty {a command that prints nothing fails} -body {
    examples::execute {sh -c {exit 0}} empty
} -returnCodes error -result {empty: sh printed nothing}

test run-no-tool {a command whose tool is not on PATH fails} -body {
    examples::execute {nokit_sta -exit x.tcl} tool
} -returnCodes error -result {tool: nokit_sta is not on PATH}

test run-unknown {an example that the test does not know fails} -body {
    examples::run doc/examples/none.sp
} -returnCodes error -result {no example doc/examples/none.sp in tests/examples.tcl}

test run-missing-file {an example whose file is gone fails} -body {
    set saved $examples::commands
    dict set examples::commands doc/examples/none.ys {yosys -q doc/examples/none.ys}
    set status [catch {examples::run doc/examples/none.ys} message]
    set examples::commands $saved
    list $status $message
} -result {1 {doc/examples/none.ys: no such file}}

# the ngspice runner in a scratch copy of the build: the built Liberty and extracted netlists

set project [file join $scratch project]
file mkdir [file join $project build lib]
file copy $typical [file join $project build lib]
file link -symbolic [file join $project build extracted] [file join $root build extracted]
set runner [file join $root doc examples run_deck.py]

proc run_deck {deck {environment {}}} {
    examples::execute [list env {*}$environment $::python $::runner $deck ts33_inv_1] run_deck $::project
}

test runner-failed-measure {a measurement that never triggers fails, where ngspice itself exits 0} -body {
    set deck [string map {"val={0.2*vdd} rise=1 targ" "val={2*vdd} rise=1 targ"} \
        [examples::read_document [file join $root doc examples inv_1_arc.sp]]]
    write [file join $project never.sp] $deck
    run_deck never.sp
} -returnCodes error -match glob -result {run_deck: * exited with status 1: run_deck: ngspice failed on build/examples/never/never.sp: Error: measure  rise_transition  trig(TRIG) : out of interval}

test runner-twice {a measurement that ngspice gives twice fails} -body {
    set deck [regsub -line {^(\.meas tran cell_fall .*)$} \
        [examples::read_document [file join $root doc examples inv_1_arc.sp]] "\\1\n\\1"]
    write [file join $project twice.sp] $deck
    run_deck twice.sp
} -returnCodes error -match glob -result {run_deck: * exited with status 1: run_deck: ngspice gave 2 values for cell_fall, see build/examples/twice/twice.log}

test runner-no-deck {a deck that is not there fails} -body {
    run_deck none.sp
} -returnCodes error -match glob -result {run_deck: * exited with status 1: run_deck: cannot read the deck none.sp: *}

test runner-no-measure {a deck without a measurement fails} -body {
    write [file join $project bare.sp] "* no measurement\n.end\n"
    run_deck bare.sp
} -returnCodes error -match glob -result {run_deck: * exited with status 1: run_deck: bare.sp holds no .meas tran line}

test runner-no-ngspice {a PATH without ngspice fails} -body {
    file mkdir [file join $scratch empty_bin]
    run_deck [file join $root doc examples inv_1_arc.sp] [list PATH=[file join $scratch empty_bin]]
} -returnCodes error -match glob -result {run_deck: * exited with status 1: run_deck: ngspice is not on PATH}

test runner-no-kit {an unset PDK_ROOT fails} -body {
    run_deck [file join $root doc examples inv_1_arc.sp] {-u PDK_ROOT}
} -returnCodes error -match glob -result {run_deck: * exited with status 1: run_deck: PDK_ROOT is not set, *}

test runner-no-liberty {a build without the typical Liberty fails} -body {
    file delete -force [file join $scratch bare]
    file mkdir [file join $scratch bare]
    examples::execute [list $python $runner [file join $root doc examples inv_1_arc.sp] ts33_inv_1] run_deck \
        [file join $scratch bare]
} -returnCodes error -match glob -result {run_deck: * exited with status 1: run_deck: cannot read the Liberty build/lib/ts33_typ_1p2V_3p3V_25C.lib: *}

test runner-two-arcs {a cell with two arcs is refused} -body {
    examples::execute [list $python $runner [file join $root doc examples inv_1_arc.sp] ts33_isolo_1] run_deck $project
} -returnCodes error -match glob -result {*run_deck: build/lib/ts33_typ_1p2V_3p3V_25C.lib: ts33_isolo_1 has 2 arcs, *}

# the Yosys example's split of the domains, in the scratch copy of the build

set yosys_script [file join $root doc examples two_domains_yosys.tcl]
set kit_liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

# two_domains.v with the 3.3 V inverter written as RTL in place of the ts33_inv_1 instance
proc rtl_inverter {} {
    set text [examples::read_document [file join $::root doc examples two_domains.v]]
    set rtl [string map {"ts33_inv_1 inverter (.A(shifted), .Y(y));" "assign y = ~shifted;"} $text]
    if {$rtl eq $text} {
        error "two_domains.v holds no ts33_inv_1 instance to replace"
    }
    return $rtl
}

proc yosys_in_project {args} {
    set here [pwd]
    cd $::project
    set status [catch {exec yosys -q {*}$args 2>@1} output]
    cd $here
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

test yosys-rtl-high {the Yosys example stops on 3.3 V logic that it leaves unmapped} -body {
    write [file join $project doc examples two_domains.v] [rtl_inverter]
    lassign [yosys_in_project -c $yosys_script] status output
    list $status [string match {*Assertion failed: selection is not empty: t:$[*]*} $output]
} -result {1 1}

test yosys-one-abc {one abc call over both Liberty files puts the kit's inverter on the 3.3 V net, silently} -body {
    write [file join $project one_abc.v] [rtl_inverter]
    yosys_in_project -p "read_liberty -lib $typical; read_liberty -lib $kit_liberty; read_verilog one_abc.v;\
        hierarchy -check -top two_domains; synth -top two_domains; abc -liberty $typical -liberty $kit_liberty;\
        opt_clean; select -assert-count 1 t:sg13g2_inv_1; select -assert-none t:ts33_inv_*"
} -result {0 {}}

# the inverter's run against the Liberty

# a failed run has failed example-inv_1_arc.sp, and fails the tests below
if {[catch {output_of doc/examples/inv_1_arc.sp} measured]} {
    set measured ""
}

# the run's output with one figure given in ps
proc with_figure {name value} {
    join [lmap line [split $::measured \n] {
        if {[lindex $line 0] eq $name} {
            set line "$name [format %.4f $value] [lindex $line 2]"
        }
        set line
    }] \n
}

foreach {factor result} {1.06 fails 0.94 fails 1.04 passes 0.96 passes} {
    test liberty-factor-$factor "a delay at $factor times the Liberty's $result, against 5%" -body {
        set value [expr {$factor * [dict get $point cell_rise] * 1e3}]
        expr {[examples::against_liberty [with_figure cell_rise $value] $point 5] eq ""}
    } -result [expr {$result eq "passes"}]
}

test liberty-six-percent-message {a delay 6% off names the figure} -body {
    examples::against_liberty [with_figure cell_fall [expr {1.06 * [dict get $point cell_fall] * 1e3}]] $point 5
} -match glob -result {cell_fall * ps is more than 5% from the Liberty's * ps}

test liberty-other-slew {a run at another slew than the Liberty's fails} -body {
    examples::against_liberty [regsub {input slew \S+ ns} $measured {input slew 0.123 ns}] $point 5
} -match glob -result {slew 0.123 is not the Liberty's *}

test liberty-no-delay {a run that printed no cell_rise fails} -body {
    examples::against_liberty [join [lsearch -all -inline -not -regexp [split $measured \n] {^cell_rise}] \n] $point 5
} -returnCodes error -result {the run printed no cell_rise}

test liberty-garbled-line {a figure that is not a number fails} -body {
    examples::against_liberty [regsub -line {^cell_fall\s+\S+} $measured {cell_fall nan}] $point 5
} -returnCodes error -match glob -result {cannot read the run's line 'cell_fall nan *'}

test liberty-no-cell {a Liberty without the cell fails} -body {
    examples::liberty_point $typical ts33_none
} -returnCodes error -match glob -result {*has no cell ts33_none*}

# reprinting the blocks

test print-round-trip {the printed block of an example is found in it and matches a fresh run} -body {
    set printed [exec tclsh [file join $root tests examples.tcl] print doc/examples/two_domains_yosys.tcl]
    examples::compare [examples::block $printed doc/examples/two_domains_yosys.tcl] [output_of doc/examples/two_domains_yosys.tcl]
} -result ""

test print-unknown {reprinting an unknown example fails} -body {
    exec tclsh [file join $root tests examples.tcl] print doc/examples/none.sp
} -returnCodes error -result {examples: no example doc/examples/none.sp in tests/examples.tcl}

cleanupTests
