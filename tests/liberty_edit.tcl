# Variants of a Liberty's text for the tests of its readers, in the layout that char/liberty.tcl writes

proc liberty_cell {text cell} {
    set start [string first "\n  cell ($cell) \{\n" $text]
    if {$start < 0} {
        error "no cell $cell in the Liberty"
    }
    return [list [expr {$start + 1}] [expr {[string first "\n  \}\n" $text $start] + 4}]]
}

# A timing or internal_power group of an output, by its related pin
proc liberty_group {text cell kind related} {
    lassign [liberty_cell $text $cell] cell_start cell_end
    set start [string first "      $kind () \{\n        related_pin : \"$related\";" $text $cell_start]
    if {$start < 0 || $start > $cell_end} {
        error "no $kind group of $cell related to $related"
    }
    return [list $start [expr {[string first "\n      \}\n" $text $start] + 8}]]
}

proc liberty_table {text cell kind related table} {
    lassign [liberty_group $text $cell $kind $related] group_start group_end
    set start [string first "        $table (" $text $group_start]
    if {$start < 0 || $start > $group_end} {
        error "no $table in the $kind group of $cell related to $related"
    }
    return [list $start [expr {[string first "\n        \}\n" $text $start] + 10}]]
}

proc without_cell {text cell} {
    lassign [liberty_cell $text $cell] start end
    string replace $text $start $end ""
}

proc without_group {text cell kind related} {
    lassign [liberty_group $text $cell $kind $related] start end
    string replace $text $start $end ""
}

proc doubled_group {text cell kind related} {
    lassign [liberty_group $text $cell $kind $related] start end
    set group [string range $text $start $end]
    string replace $text $start $end $group$group
}

proc without_table {text cell kind related table} {
    lassign [liberty_table $text $cell $kind $related $table] start end
    string replace $text $start $end ""
}

# The table's values as a list of rows, each a list of numbers
proc table_rows {text cell kind related table} {
    lassign [liberty_table $text $cell $kind $related $table] start end
    regexp {values \(([^;]*)\);} [string range $text $start $end] -> values
    lmap {whole row} [regexp -all -inline {"([^"]*)"} $values] {
        split [string map {" " ""} $row] ,
    }
}

proc with_rows {text cell kind related table rows} {
    lassign [liberty_table $text $cell $kind $related $table] start end
    set quoted [lmap row $rows {string cat \" [join $row ", "] \"}]
    set values "values ( \\\n            [join $quoted ", \\\n            "] \\\n          );"
    set old [string range $text $start $end]
    regsub {values \([^;]*\);} $old [string map {\\ \\\\ & \\&} $values] new
    string replace $text $start $end $new
}

proc with_value {text cell kind related table row column value} {
    set rows [table_rows $text $cell $kind $related $table]
    lset rows $row $column $value
    with_rows $text $cell $kind $related $table $rows
}
