# Examples of doc/using.rst against the output that the document shows for each.
# tclsh tests/examples.tcl print [EXAMPLE...] reprints the blocks from a fresh run, ready to paste.

source [file join [file dirname [file normalize [info script]]] .. char corners.tcl]

namespace eval examples {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable document [file join $root doc using.rst]
    # a number may differ from the document's by this share of it
    variable tolerance 0.01
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # example file, and the command that runs it from the project's root
    variable commands {
        doc/examples/inv_1_arc.sp {python3 doc/examples/run_deck.py doc/examples/inv_1_arc.sp ts33_inv_1}
        doc/examples/lsup_cc_1_arc.sp {python3 doc/examples/run_deck.py doc/examples/lsup_cc_1_arc.sp ts33_lsup_cc_1}
        doc/examples/shift_invert_sta.tcl {sta -no_init -no_splash -exit doc/examples/shift_invert_sta.tcl}
        doc/examples/two_domains_yosys.tcl {yosys -q -c doc/examples/two_domains_yosys.tcl}
        doc/examples/shift_invert_block.sh {sh doc/examples/shift_invert_block.sh}
    }
}

# What a command prints on stdout and stderr, run in the given folder; a missing tool,
# an exit status other than 0 or an empty output is an error
proc examples::execute {command what {folder ""}} {
    variable root
    if {$folder eq ""} {
        set folder $root
    }
    set tool [lindex $command 0]
    if {[auto_execok $tool] eq ""} {
        error "$what: $tool is not on PATH"
    }
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$command 2>@1} output options]
    cd $here
    if {$failed} {
        regsub {\nchild process exited abnormally$} $output {} output
        set code [dict get $options -errorcode]
        set last [lindex [split [string trim $output] \n] end]
        switch -- [lindex $code 0] {
            CHILDSTATUS {error "$what: $tool exited with status [lindex $code 2]: $last"}
            CHILDKILLED {error "$what: $tool was killed by [lindex $code 2]: $last"}
        }
        error "$what: $output"
    }
    if {[string trim $output] eq ""} {
        error "$what: $tool printed nothing"
    }
    return $output
}

proc examples::run {example} {
    variable root
    variable commands
    if {![dict exists $commands $example]} {
        error "no example $example in tests/examples.tcl"
    }
    if {![file isfile [file join $root $example]]} {
        error "$example: no such file"
    }
    return [execute [dict get $commands $example] $example]
}

proc examples::read_document {{path ""}} {
    variable document
    if {$path eq ""} {
        set path $document
    }
    return [char::read_file $path document]
}

# Lines of a text without blank lines at either end
proc examples::lines {text} {
    set lines [split [string map [list \r ""] $text] \n]
    while {[llength $lines] && [string trim [lindex $lines 0]] eq ""} {
        set lines [lrange $lines 1 end]
    }
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    return $lines
}

# The literal block that follows the comment '.. output of EXAMPLE' (or '.. lines of FILE'
# for an excerpt) and a '::' line, unindented; the comment must be there exactly once
proc examples::block {text example {kind "output of"}} {
    set lines [split [string map [list \r ""] $text] \n]
    set markers [lsearch -all -exact [lmap line $lines {string trimright $line}] ".. $kind $example"]
    if {[llength $markers] != 1} {
        error "the document holds '.. $kind $example' [llength $markers] times, not once"
    }
    set index [expr {[lindex $markers 0] + 1}]
    while {$index < [llength $lines] && [string trim [lindex $lines $index]] eq ""} {
        incr index
    }
    if {[string trim [lindex $lines $index]] ne "::"} {
        error "'.. $kind $example' in the document is not followed by a '::' literal block"
    }
    incr index
    set block {}
    for {} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string trim $line] ne "" && ![string is space [string index $line 0]]} {
            break
        }
        lappend block $line
    }
    set block [lines [join $block \n]]
    if {![llength $block]} {
        error "'.. $kind $example' in the document is followed by an empty block"
    }
    set indent [tcl::mathfunc::min {*}[lmap line $block {
        if {[string trim $line] eq ""} continue
        expr {[string length $line] - [string length [string trimleft $line]]}
    }]]
    return [lmap line $block {string range $line $indent end}]
}

# Commands of the examples that the document does not give word for word
proc examples::untold {text} {
    variable commands
    lmap command [dict values $commands] {
        expr {[string first $command $text] >= 0 ? [continue] : $command}
    }
}

# Files of an examples folder that are no example and that no example names
proc examples::unused {folder} {
    variable root
    variable commands
    set named [join [dict values $commands]]
    foreach example [dict keys $commands] {
        append named [read_document [file join $root $example]]
    }
    lmap path [lsort [glob -nocomplain -directory $folder *]] {
        set name doc/examples/[file tail $path]
        expr {$name in [dict keys $commands] || [string first [file tail $path] $named] >= 0 ? [continue] : $name}
    }
}

# Files whose excerpts in the document hold a line that the file does not
proc examples::excerpts {text} {
    variable root
    set stale {}
    foreach path [lsort -unique [regexp -all -inline -line {^\.\. lines of \S+$} $text]] {
        set path [lindex $path end]
        set file [lmap line [split [read_document [file join $root $path]] \n] {string trim $line}]
        foreach line [block $text $path "lines of"] {
            if {[string trim $line] ne "" && [string trim $line] ni $file} {
                lappend stale "$path: $line"
            }
        }
    }
    return $stale
}

proc examples::same {expected actual} {
    variable number
    variable tolerance
    if {[regexp $number $expected] && [regexp $number $actual]} {
        return [expr {abs($actual - $expected) <= $tolerance * abs($expected)}]
    }
    return [expr {$expected eq $actual}]
}

# Nothing when the run printed what the document shows, line by line and word by word, with
# numbers within the tolerance; otherwise the first difference
proc examples::compare {expected actual} {
    set expected [lines [join $expected \n]]
    set actual [lines $actual]
    if {![llength $expected] || ![llength $actual]} {
        error "nothing to compare: the document shows [llength $expected] lines, the run printed [llength $actual]"
    }
    set count [expr {max([llength $expected], [llength $actual])}]
    for {set index 0} {$index < $count} {incr index} {
        set shown [lindex $expected $index]
        set printed [lindex $actual $index]
        set shown_words [regexp -all -inline {\S+} $shown]
        set printed_words [regexp -all -inline {\S+} $printed]
        set equal [expr {[llength $shown_words] == [llength $printed_words]}]
        foreach a $shown_words b $printed_words {
            if {$equal && ![same $a $b]} {
                set equal 0
            }
        }
        if {!$equal || $index >= [llength $expected] || $index >= [llength $actual]} {
            return "line [expr {$index + 1}]: the document shows '[string trim $shown]', the run printed\
                '[string trim $printed]' ([llength $expected] and [llength $actual] lines);\
                tclsh tests/examples.tcl print reprints every block"
        }
    }
    return ""
}

# Index values and tables of a cell's one arc at the second slew and second load,
# read with the project's Liberty reader: slew (ns), load (pF), and each table (ns)
proc examples::liberty_point {liberty cell} {
    variable root
    set script {
import sys
sys.path.insert(0, sys.argv[1])
from liberty_read import Library, LibertyError
try:
    arcs = Library(sys.argv[2]).arcs(sys.argv[3])
except LibertyError as error:
    raise SystemExit(str(error))
if len(arcs) != 1:
    raise SystemExit(f"{sys.argv[3]} has {len(arcs)} arcs, not one")
tables = arcs[0].tables
first = tables["cell_rise"]
words = ["slew", first.index_1[1], "load", first.index_2[1]]
for kind, table in tables.items():
    words += [kind, table.values[1][1]]
print(*words)
}
    return [exec python3 -c $script [file join $root char] $liberty $cell 2>@1]
}

# Nothing when the run's slew and load are the Liberty's and each figure lies within
# the given percentage of the Liberty's value; otherwise what differs
proc examples::against_liberty {output point percent} {
    variable number
    set lines [lines $output]
    if {![regexp {^\S+, input slew (\S+) ns, load (\S+) pF$} [lindex $lines 0] -> slew load]} {
        error "the run's first line '[lindex $lines 0]' names no slew and load"
    }
    set problems {}
    foreach {name value} [list slew $slew load $load] {
        set table [dict get $point $name]
        if {![regexp $number $value] || abs($value - $table) > 1e-6 * abs($table)} {
            lappend problems "$name $value is not the Liberty's $table"
        }
    }
    set figures {}
    foreach line [lrange $lines 2 end] {
        if {![regexp {^(\w+)\s+(\S+)\s+\S+$} $line -> name measured] || ![regexp $number $measured]} {
            error "cannot read the run's line '$line'"
        }
        dict set figures $name $measured
    }
    foreach name {cell_rise cell_fall} {
        if {![dict exists $figures $name]} {
            error "the run printed no $name"
        }
    }
    dict for {name measured} $figures {
        if {![dict exists $point $name]} {
            continue
        }
        set table [expr {[dict get $point $name] * 1e3}]
        if {abs($measured - $table) > $percent / 100.0 * abs($table)} {
            lappend problems "$name $measured ps is more than $percent% from the Liberty's [format %.2f $table] ps"
        }
    }
    return [join $problems "; "]
}

# The blocks to paste into doc/using.rst
proc examples::print {names} {
    variable commands
    if {![llength $names]} {
        set names [dict keys $commands]
    }
    foreach example $names {
        set output [run $example]
        puts ".. output of $example\n\n::\n"
        foreach line [lines $output] {
            puts [string trimright "    $line"]
        }
        puts ""
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "print"} {
        puts stderr "usage: tclsh tests/examples.tcl print \[EXAMPLE...\]"
        exit 1
    }
    if {[catch {examples::print [lrange $argv 1 end]} message]} {
        puts stderr "examples: $message"
        exit 1
    }
}
