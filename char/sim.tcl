# ngspice decks and their results

namespace eval char {
    # share of the swing within which an output must have settled
    variable level_tolerance 0.1
    # log lines that void a run
    variable failure {failed|^\s*error|\serror[: ]|no such vector|not found|interrupted}
}

# Body, ports and nodes of the flat netlist that signoff extract writes
proc char::read_netlist {path cell} {
    set text [read_file $path "extracted netlist"]

    set body {}
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> portlist]} {
            set ports [string trim $portlist]
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 2
            break
        }
        if {$inside && [string trim $line] ne "" && ![string match "\\**" $line]} {
            lappend body $line
        }
    }
    if {$inside != 2} {
        error "$path holds no complete subcircuit $cell"
    }
    if {![llength [lsearch -all -regexp $body {^[Xx]}]]} {
        error "$path: subcircuit $cell holds no device"
    }

    # node names of transistors (first four) and capacitors (first two)
    set nodes {}
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        switch -regexp -- [string index [lindex $words 0] 0] {
            {[Xx]} {set count 4}
            {[Cc]} {set count 2}
            {[Rr]} {set count 2}
            default {error "$path: cannot read the line '$line'"}
        }
        foreach node [lrange $words 1 $count] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return [dict create body $body ports $ports nodes $nodes]
}

# Models, supplies' parameters and temperature of a corner; an operating point
# needs a tighter tolerance than the transients (see the leakage job)
proc char::model_lines {corner {reltol 1e-4}} {
    set process [dict get $corner process]
    return [list \
        ".lib cornerMOShv.lib mos_$process" \
        ".lib cornerMOSlv.lib mos_$process" \
        ".param vdd=[dict get $corner vdd] vddl=[dict get $corner vddl]" \
        ".temp [dict get $corner temp]" \
        ".option reltol=$reltol"]
}

# Supply sources; the cell's body is placed at the top level, so every node
# keeps the name that the extracted netlist gives it
proc char::supply_lines {corner} {
    return [list \
        "vvddh VDDH 0 \{vdd\}" \
        "vvddl VDDL 0 \{vddl\}" \
        "vvss VSS 0 0"]
}

proc char::supply_volts {corner supply} {
    switch -- $supply {
        VDDH {return [dict get $corner vdd]}
        VDDL {return [dict get $corner vddl]}
        VSS {return 0.0}
    }
    error "unknown supply $supply"
}

# Run ngspice on a deck in its own folder; returns the log text
proc char::run_ngspice {folder deck} {
    global env
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    set folder [file normalize $folder]
    set init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "no ngspice start-up file of the kit at $init"
    }
    file copy -force $init [file join $folder .spiceinit]
    set log [file join $folder [file rootname $deck].log]
    file delete $log
    set here [pwd]
    cd $folder
    set failed [catch {exec env PDK=ihp-sg13g2 ngspice -b $deck > $log 2>@1} message]
    cd $here
    set text [expr {[file exists $log] ? [read_file $log "ngspice log"] : ""}]
    if {$failed} {
        set first [lsearch -nocase -inline -regexp [split $text \n] $char::failure]
        set reason [expr {$first ne "" ? [string trim $first] : $message}]
        error "ngspice failed on [file join $folder $deck]: $reason"
    }
    return $text
}

# Lines of one transient: a stop after three times the points that the step
# gives, so that a run whose time step collapses ends with an error
proc char::tran_lines {step stop args} {
    # the ratio of two decimal times can come out a rounding error above a whole number
    set points [expr {int(ceil([seconds $stop] / [seconds $step] - 1e-6))}]
    return [list "stop after [expr {3 * $points}]" [join [list tran $step $stop {*}$args]]]
}

# A SPICE time such as 5p or 31.2n in seconds
proc char::seconds {time} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([0-9.eE+-]+)([fpnum]?)$} $time -> mantissa prefix]
            || ![string is double -strict $mantissa]} {
        error "cannot read the time '$time'"
    }
    return [expr {$mantissa * ($prefix eq "" ? 1.0 : [dict get $scales $prefix])}]
}

# Results are 'result NAME VALUE' lines; any other line that names a result,
# a failed measurement, an error or an interrupted run voids the run
proc char::parse_results {text expected} {
    variable failure
    set results {}
    foreach line [split $text \n] {
        if {[regexp {condition met: stop\s+after\s+(\d+)} $line -> count]} {
            error "ngspice stopped a transient at its limit of $count time points"
        }
        if {[regexp -nocase $failure $line]} {
            error "ngspice reported: [string trim $line]"
        }
        if {![string match "result*" $line]} {
            continue
        }
        if {![regexp {^result ([A-Za-z0-9_]+) (\S+)$} [string trim $line] -> name value]} {
            error "cannot read the ngspice line '[string trim $line]'"
        }
        if {[catch {number $value "ngspice's $name"} value]} {
            error "cannot read the ngspice line '[string trim $line]': $value"
        }
        if {[dict exists $results $name]} {
            error "ngspice gave $name twice"
        }
        dict set results $name $value
    }
    foreach name $expected {
        if {![dict exists $results $name]} {
            error "ngspice gave no value for $name"
        }
    }
    return $results
}

# A finite decimal number; nan, inf, an overflow and hexadecimal are refused
proc char::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is '$value', not a finite number"
    }
    if {[catch {expr {double($value)}} converted] || abs($converted) == Inf} {
        error "$what is '$value', not a finite number"
    }
    return $value
}

proc char::settled {value rail swing what} {
    variable level_tolerance
    if {abs($value - $rail) > $level_tolerance * $swing} {
        error "$what is at [format %.4g $value] V, more than [expr {$level_tolerance * 100}]% of $swing V from $rail V"
    }
}

# ramp time of a full-swing edge for a 20% to 80% slew
proc char::ramp {slew} {
    return [expr {$slew / 0.6}]
}
