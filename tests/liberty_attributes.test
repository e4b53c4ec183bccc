# Level-shifter, isolation and filler attributes of the built Liberty, read with liberty-parser
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests liberty_edit.tcl]
set scratch [file join $root build test liberty_attributes]
file delete -force $scratch
file mkdir $scratch
set corners [lmap corner [char::corners $char::limits] {dict get $corner name}]
set typical_text [char::read_file [file join $char::build lib ts33_typ_1p2V_3p3V_25C.lib] Liberty]

proc attributes {path cell} {
    exec python3 [file join $::root tests liberty_attributes.py] $path $cell
}

# Attributes that the cell table asks for and the Liberty lacks, as a list of lines
proc missing {path cell} {
    set info [char::cell_info $cell]
    set read [attributes $path $cell]
    set cell_words [dict get $read cell]
    set pins [dict get $read pins]
    set wanted {}
    set shifter [dict get $info shifter]
    set isolation [dict get $info isolation]
    if {[dict size $shifter] > 0} {
        lappend wanted {} is_level_shifter
        foreach pin [dict get $shifter data] {
            lappend wanted $pin level_shifter_data_pin
        }
        if {[dict exists $shifter enable]} {
            lappend wanted [dict get $shifter enable] level_shifter_enable_pin
        }
    }
    if {[dict size $isolation] > 0} {
        lappend wanted {} is_isolation_cell \
            [dict get $isolation enable] isolation_cell_enable_pin \
            [dict get $isolation data] isolation_cell_data_pin
    }
    if {[dict get $info filler]} {
        lappend wanted {} is_filler_cell
    }
    set lines {}
    if {![dict get $info filler] && [dict exists $cell_words is_filler_cell]} {
        lappend lines "$cell: is_filler_cell on a cell that is no filler"
    }
    foreach {pin key} $wanted {
        set owner [expr {$pin eq "" ? $cell_words : ([dict exists $pins $pin] ? [dict get $pins $pin] : {})}]
        if {![dict exists $owner $key] || [dict get $owner $key] ne "true"} {
            lappend lines "$cell[expr {$pin eq "" ? "" : " $pin"}]: no $key : true"
        }
    }
    return $lines
}

proc variant {name text} {
    set path [file join $::scratch $name.lib]
    char::write_file $path $text
    return $path
}

# One attribute line of a cell dropped
proc without_line {text cell line} {
    lassign [liberty_cell $text $cell] start end
    set body [string range $text $start $end]
    set at [string first "$line\n" $body]
    if {$at < 0} {
        error "no line '[string trim $line]' in $cell"
    }
    string replace $text $start $end [string replace $body $at [expr {$at + [string length $line]}] ""]
}

foreach corner $corners {
    test built-$corner "every shifter, isolation and filler cell carries its attributes at $corner" -body {
        set path [file join $char::build lib ts33_$corner.lib]
        set lines {}
        foreach cell [dict keys $char::cells] {
            lappend lines {*}[missing $path $cell]
        }
        set lines
    } -result {}
}

test isolation-cells {the cell table names ts33_isolo_1 as an isolation cell} -body {
    lmap cell [dict keys $char::cells] {
        if {[dict size [dict get [char::cell_info $cell] isolation]] == 0} continue
        set cell
    }
} -result ts33_isolo_1

foreach {name line} {
    cell "    is_isolation_cell : true;"
    enable "      isolation_cell_enable_pin : true;"
    data "      isolation_cell_data_pin : true;"
    shifter_enable "      level_shifter_enable_pin : true;"
    shifter "    is_level_shifter : true;"
} {
    test without-$name "a Liberty without '[string trim $line]' on ts33_isolo_1 fails" -body {
        join [missing [variant without_$name [without_line $typical_text ts33_isolo_1 $line]] ts33_isolo_1] \n
    } -match glob -result "ts33_isolo_1*: no [lindex $line 0] : true"
}

test fillers {the cell table names the four fill cells as fillers, and the tap as none} -body {
    lmap cell [dict keys $char::cells] {
        if {![dict get [char::cell_info $cell] filler]} continue
        set cell
    }
} -result {ts33_fill_1 ts33_fill_2 ts33_fill_4 ts33_fill_8}

test without-filler {a Liberty without is_filler_cell on ts33_fill_4, as written before, fails} -body {
    missing [variant without_filler [without_line $typical_text ts33_fill_4 "    is_filler_cell : true;"]] ts33_fill_4
} -result {{ts33_fill_4: no is_filler_cell : true}}

test filler-on-tap {is_filler_cell on the tap fails} -body {
    set text [string map {"    dont_touch : true;\n" "    dont_touch : true;\n    is_filler_cell : true;\n"} $typical_text]
    missing [variant filler_on_tap $text] ts33_tap
} -result {{ts33_tap: is_filler_cell on a cell that is no filler}}

test false-value {an isolation attribute set to false fails} -body {
    missing [variant false_value [string map {"is_isolation_cell : true;" "is_isolation_cell : false;"} $typical_text]] ts33_isolo_1
} -result {{ts33_isolo_1: no is_isolation_cell : true}}

test old-form {the Liberty as written at f4e0ec3 lacks the isolation attributes} -body {
    missing [file join $root tests cases ts33_typ_f4e0ec3.lib] ts33_isolo_1
} -result {{ts33_isolo_1: no is_isolation_cell : true} {ts33_isolo_1 ISO: no isolation_cell_enable_pin : true} {ts33_isolo_1 A: no isolation_cell_data_pin : true}}

test missing-liberty {a missing Liberty fails} -body {
    missing [file join $scratch none.lib] ts33_isolo_1
} -returnCodes error -match glob -result {liberty_attributes: cannot read the Liberty *none.lib*}

test missing-cell {a Liberty without the cell fails} -body {
    missing [variant no_cell [without_cell $typical_text ts33_isolo_1]] ts33_isolo_1
} -returnCodes error -match glob -result {liberty_attributes: *no_cell.lib: has no cell ts33_isolo_1}

cleanupTests
