# Yosys's abc map beside ts33, and the dont_use attributes that keep it off the VDDL-domain cells
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests liberty_edit.tcl]
set judge [file join $root tests yosys_map.py]
set design [file join $root tests cases yosys_map.v]
set old_form [file join $root tests cases ts33_typ_f4e0ec3.lib]
set typical [file join $char::build lib ts33_typ_1p2V_3p3V_25C.lib]
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
set scratch [file join $root build test yosys_map]
file delete -force $scratch
file mkdir $scratch

# Run the judge; returns its exit status and what it printed
proc yosys_map {args} {
    set status [catch {exec python3 $::judge {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc map {name args} {
    yosys_map map [file join $::scratch $name] $::design {*}$args --top t --reference $::typical
}

# The lines of a judge's output that name the file NAME.EXTENSION
proc naming {output name {extension lib}} {
    lsearch -all -inline -regexp [split $output \n] "/[regsub -all {\W} $name {\\&}]\\.$extension\\M"
}

proc write_case {name text} {
    set path [file join $::scratch $name]
    char::write_file $path $text
    return $path
}

# The cell's dont_use line replaced, or removed when the replacement is empty
proc with_dont_use {text cell replacement} {
    lassign [liberty_cell $text $cell] start end
    set body [string range $text $start $end]
    if {![regsub "    dont_use : true;\n" $body $replacement body]} {
        error "$cell has no dont_use"
    }
    string replace $text $start $end $body
}

set liberty_text [char::read_file $typical Liberty]

# ABC refuses a library of fewer than three cell classes, and ts33 without its dont_use
# cells holds only inverters. The map therefore takes the kit's 1.2 V cells beside ts33,
# which tests dont_use only: one abc call over both libraries also puts 3.3 V logic on kit
# cells, so a user maps each domain with its own library (doc/using.rst). A ts33-only map
# becomes possible once the buffer and the ties are in.

test kit-and-ts33 {a map with the kit beside ts33 places no dont_use cell of ts33} -body {
    map kit_and_ts33 $kit $typical
} -match glob -result {0 {yosys_map: *mapped.json: no dont_use cell of *ts33_typ_1p2V_3p3V_25C.lib is placed}}

test ts33-alone {ts33 alone is refused by ABC as it stands} -body {
    map ts33_alone $typical
} -match glob -result \
    {1 {yosys_map: Yosys exited with 1 on *map.ys, see *yosys.log: Library with only 1 cell classes cannot be used.*}}

# Without dont_use on its logic cells ts33 maps z = b & ~c onto the isolation cell,
# 3.3 V logic driving its VDDL-domain input
test no-dont-use {ts33 without dont_use on its logic cells places ts33_isolo_1 and fails} -body {
    set text $liberty_text
    foreach {whole cell} [regexp -all -inline {\n  cell \((\w+)\) \{} $text] {
        lassign [liberty_cell $text $cell] start end
        set body [string range $text $start $end]
        if {[string match "*function :*" $body] && [string match "*dont_use : true;*" $body]} {
            set text [with_dont_use $text $cell ""]
        }
    }
    map no_dont_use [write_case no_dont_use.lib $text]
} -match glob -result \
    {1 {yosys_map: *mapped.json: the map places ts33_isolo_1 (*), which is dont_use in *ts33_typ_1p2V_3p3V_25C.lib}}

test old-form {the Liberty as written at f4e0ec3, mapped alone, places ts33_isolo_1 and fails} -body {
    map old_form $old_form
} -match glob -result {1 {yosys_map: *mapped.json: the map places ts33_isolo_1 (*), which is dont_use in *}}

test missing-liberty {a missing Liberty fails} -body {
    map missing_liberty $kit [file join $scratch none.lib]
} -match glob -result {1 {yosys_map: Yosys exited with 1 on *: ERROR: *none.lib*}}

test missing-reference {a missing ts33 Liberty to judge by fails} -body {
    yosys_map judge [file join $scratch none.lib] [file join $scratch none.json]
} -match glob -result {1 {yosys_map: cannot read the Liberty *none.lib*}}

test yosys-missing {a missing Yosys program fails} -body {
    map yosys_missing $kit $typical --yosys noyosys
} -match glob -result {1 {yosys_map: cannot run Yosys (noyosys): *}}

# Netlists with a fault, judged in one run, since each run of the judge spends a second
# on its imports. Returns the lines that name the case's own file.
proc judged {name} {
    global judged
    if {![info exists judged]} {
        set mapped [char::read_file [file join $::scratch kit_and_ts33 mapped.json] "mapped netlist"]
        set netlists [list \
            [write_case truncated.json [string range $mapped 0 [expr {[string length $mapped] / 2}]]] \
            [write_case no_cell.json {{"modules": {"t": {"attributes": {}, "cells": {}}}}}] \
            [write_case unmapped.json {{"modules": {"t": {"attributes": {}, "cells": {"g": {"type": "$_AND_"}}}}}}] \
            [file join $::scratch missing_netlist.json]]
        set judged [lindex [yosys_map judge $::typical {*}$netlists] 1]
    }
    naming $judged $name json
}

test truncated-netlist {a netlist cut short fails} -body {
    judged truncated
} -match glob -result {{yosys_map: *truncated.json cannot be read as a Yosys JSON netlist: *}}

test no-cell {a map with no cell fails} -body {
    judged no_cell
} -match glob -result {{yosys_map: *no_cell.json: the map holds no cell}}

test unmapped-cell {a cell left unmapped fails} -body {
    judged unmapped
} -match glob -result {{yosys_map: *unmapped.json: g is left as $_AND_, not a Liberty cell}}

test missing-netlist {a missing netlist fails} -body {
    judged missing_netlist
} -match glob -result {{yosys_map: cannot read the netlist *missing_netlist.json: *}}

# dont_use on every cell with a VDDL-domain input and on every cell with no output
# function. The Liberty files as they are go through one run of the judge and the
# edited copies through another, so that a Liberty that cannot be edited spoils no verdict
# on the built ones.

proc built_attributes {} {
    global built_attributes
    if {![info exists built_attributes]} {
        set liberties [lmap corner [char::corners $::char::limits] {
            file join $::char::build lib ts33_[dict get $corner name].lib
        }]
        set built_attributes [lindex [yosys_map attributes {*}$liberties $::old_form] 1]
    }
    return $built_attributes
}

proc edited_attributes {} {
    global edited_attributes
    if {![info exists edited_attributes]} {
        set liberties {}
        foreach cell {ts33_lsup_se_1 ts33_tap} {
            lappend liberties [write_case without_$cell.lib [with_dont_use $::liberty_text $cell ""]]
        }
        lappend liberties [write_case dont_use_false.lib \
            [with_dont_use $::liberty_text ts33_isolo_1 "    dont_use : false;\n"]]
        lappend liberties [file join $::scratch missing.lib]
        set edited_attributes [lindex [yosys_map attributes {*}$liberties] 1]
    }
    return $edited_attributes
}

foreach corner [char::corners $char::limits] {
    set name [dict get $corner name]
    test attributes-$name "every cell that needs it is dont_use at $name" -body {
        naming [built_attributes] ts33_$name
    } -match glob -result [list "yosys_map: *ts33_$name.lib: every cell that needs it is dont_use"]
}

foreach cell {ts33_lsup_se_1 ts33_tap} {
    test attributes-without-$cell "$cell without dont_use fails, naming it" -body {
        naming [edited_attributes] without_$cell
    } -match glob -result [list "yosys_map: *without_$cell.lib: $cell must be dont_use : true"]
}

test attributes-false {dont_use : false fails} -body {
    naming [edited_attributes] dont_use_false
} -match glob -result {{yosys_map: *dont_use_false.lib: ts33_isolo_1 must be dont_use : true}}

test attributes-old-form {the Liberty as written at f4e0ec3 fails, naming its shifters and isolation cell} -body {
    naming [built_attributes] ts33_typ_f4e0ec3
} -match glob -result [lmap cell {ts33_lsup_cc_1 ts33_lsup_se_1 ts33_isolo_1} {
    string cat "yosys_map: *: $cell must be dont_use : true"
}]

test attributes-missing {a missing Liberty fails} -body {
    naming [edited_attributes] missing
} -match glob -result {{yosys_map: cannot read the Liberty *missing.lib*}}

cleanupTests
