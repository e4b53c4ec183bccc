# Corner table from the specification's limits file

namespace eval char {
    variable kit ihp-sg13g2
}

# Whole text of a file; what names the file in the error
proc char::read_file {path {what file}} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc char::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> inner]} {
        return $inner
    }
    if {[string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table {}
        foreach pair [split $inner ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $pair -> key value]} {
                error "$where: cannot read '$pair' in an inline table"
            }
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    error "$where: cannot read the value '$text'"
}

# Reads the subset of TOML that a limits file uses: keys, strings, numbers,
# inline tables and [[corner]] arrays. Anything else is an error.
proc char::read_limits {path} {
    set lines [split [read_file $path "limits file"] \n]

    set top {}
    set corners {}
    set current {}
    set in_corner 0
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {$line eq {[[corner]]}} {
            if {$in_corner} {
                lappend corners $current
            }
            set current {}
            set in_corner 1
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$where: cannot read '$line'"
        }
        set value [toml_value $value $where]
        if {!$in_corner} {
            dict set top $key $value
        } else {
            dict set current $key $value
        }
    }
    if {$in_corner} {
        lappend corners $current
    }
    dict set top corner $corners
    return $top
}

# Corners as dicts of name, process, vdd, vddl and temp; the kit must be ours
proc char::corners {path} {
    variable kit
    set limits [read_limits $path]
    if {![dict exists $limits kit] || [dict get $limits kit] ne $kit} {
        set named [expr {[dict exists $limits kit] ? [dict get $limits kit] : "none"}]
        error "$path: kit is $named, and the characteriser knows only $kit"
    }
    set corners {}
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp params} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        set params [dict get $corner params]
        if {![dict exists $params vddl]} {
            error "$path: corner [dict get $corner name] has no vddl parameter"
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path: corner [dict get $corner name] has process [dict get $corner process]"
        }
        lappend corners [dict create \
            name [dict get $corner name] \
            process [dict get $corner process] \
            vdd [dict get $corner vdd] \
            vddl [dict get $params vddl] \
            temp [dict get $corner temp]]
    }
    foreach wanted {tt ss} {
        if {$wanted ni [lmap corner $corners {dict get $corner process}]} {
            error "$path: no corner at process $wanted"
        }
    }
    return $corners
}

proc char::corner {path name} {
    foreach corner [corners $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$path: no corner named $name"
}

# The corner whose transitions set max_capacitance: the one corner of the table at process ss
proc char::limit_corner {corners} {
    set found {}
    foreach corner $corners {
        if {[dict get $corner process] eq "ss"} {
            lappend found [dict get $corner name]
        }
    }
    if {[llength $found] != 1} {
        error "max_capacitance is set at the slow corner, but the table holds [llength $found] corners at process ss"
    }
    return [lindex $found 0]
}
