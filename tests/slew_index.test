# The first input slew of every table lies at or below the fastest edge that a cell gives at a ts33
# input in OpenSTA: every kit cell into every VDDL input, every ts33 logic cell into every VDDH input
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set scratch [file join $root build test slew_index]
file delete -force $scratch
file mkdir $scratch
set kit_lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]

# The kit's Liberty of a corner's process, VDDL and temperature, as the kit names them
proc kit_liberty {corner} {
    set process [dict get {tt typ ss slow ff fast} [dict get $corner process]]
    set volts [string map {. p} [format %.2f [dict get $corner vddl]]]
    set temp [string map {- m} [dict get $corner temp]]
    set path [file join $::kit_lib sg13g2_stdcell_${process}_${volts}V_${temp}C.lib]
    if {![file readable $path]} {
        error "no kit Liberty for [dict get $corner name] at $path"
    }
    return $path
}

# Least of {slew place} pairs; a slew that is not above zero is no edge and fails
proc fastest {slews} {
    if {[llength $slews] == 0} {
        error "no slew to compare"
    }
    set best {}
    foreach pair $slews {
        lassign $pair slew place
        if {[catch {char::number $slew "slew"}] || $slew <= 0} {
            error "$place: slew '$slew' is no edge"
        }
        if {$best eq "" || $slew < [lindex $best 0]} {
            set best $pair
        }
    }
    return $best
}

# Greatest first value of every index_1 in a Liberty: the slews of every table start at or below it
proc first_slew {path} {
    set firsts [lmap {match first} [regexp -all -inline {index_1\s*\(\s*"\s*([^",\s]+)} [char::read_file $path Liberty]] {
        char::number $first "first index_1 value in $path"
    }]
    if {![llength $firsts]} {
        error "$path holds no index_1"
    }
    return [tcl::mathfunc::max {*}$firsts]
}

# OpenSTA script: every cell of one library with an input and an output drives every input of
# the other list, each pair in its own net; driver inputs get the driver library's first slew,
# and the script prints 'slew VALUE PLACE' for both edges at every driven pin
proc sta_script {name kit ts33 drivers loads first} {
    set verilog [file join $::scratch $name.v]
    set lines [list [list read_liberty $kit] [list read_liberty $ts33] [list set verilog $verilog] \
        [list set drivers $drivers] [list set loads $loads] [list set first $first]]
    lappend lines {
        set ports {}
        set body {}
        set count 0
        foreach cell [get_lib_cells $drivers] {
            set inputs {}
            set outputs {}
            foreach pin [get_lib_pins -of_objects $cell] {
                switch -- [get_property $pin direction] {
                    input {lappend inputs [get_property $pin name]}
                    output {lappend outputs [get_property $pin name]}
                }
            }
            if {![llength $inputs] || ![llength $outputs]} {
                continue
            }
            foreach output $outputs {
                foreach load $loads {
                    lassign [split $load /] load_cell load_pin
                    set connections {}
                    foreach input $inputs {
                        lappend ports i$count
                        lappend connections ".$input\(i$count\)"
                        incr count
                    }
                    lappend body "  wire w$count;" \
                        "  [get_name $cell] d$count ([join [list {*}$connections .$output\(w$count\)] {, }]);" \
                        "  $load_cell l$count (.$load_pin\(w$count\));"
                    incr count
                }
            }
        }
        set channel [open $verilog w]
        puts $channel "module top ([join $ports {, }]);"
        foreach port $ports {
            puts $channel "  input $port;"
        }
        puts $channel [join $body \n]
        puts $channel endmodule
        close $channel
        read_verilog $verilog
        link_design top
        set_input_transition $first [all_inputs]
        foreach load $loads {
            lassign [split $load /] load_cell load_pin
            foreach pin [get_pins -of_objects [get_cells -filter "ref_name == $load_cell" l*]] {
                if {[get_property $pin lib_pin_name] ne $load_pin} {
                    continue
                }
                set driver [get_full_name [get_cells -of_objects [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]]]
                foreach edge {rise fall} {
                    puts "slew [get_property $pin slew_max_$edge] [get_property [get_cells $driver] ref_name] into $load_cell/$load_pin $edge"
                }
            }
        }
    }
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# {slew place} of every driven pin, in ns; any line of OpenSTA that is not a slew is a fault
proc slews {script} {
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta failed on $script: $output"
    }
    set slews {}
    foreach line [split $output \n] {
        if {[regexp {^slew (\S+) (.+)$} $line -> slew place]} {
            lappend slews [list $slew $place]
        } elseif {[regexp -nocase {warning|error} $line]} {
            error "sta: $line"
        }
    }
    return $slews
}

# ts33 input pins of one supply, as CELL/PIN
proc inputs_on {supply} {
    set pins {}
    dict for {cell info} $char::cells {
        foreach {pin on} [dict get $info inputs] {
            if {$on eq $supply} {
                lappend pins $cell/$pin
            }
        }
    }
    return $pins
}

test fastest-both-orders {the least slew is found in either order} -body {
    list [fastest {{0.02 a} {0.01 b}}] [fastest {{0.01 b} {0.02 a}}]
} -result {{0.01 b} {0.01 b}}

test fastest-zero {a slew of zero is no edge and fails} -body {
    fastest {{0.02 a} {0 tie}}
} -returnCodes error -result {tie: slew '0' is no edge}

test fastest-garbled {a slew that is not a number fails} -body {
    fastest {{0.02 a} {NaN b}}
} -returnCodes error -result {b: slew 'NaN' is no edge}

test fastest-none {no slew at all fails} -body {
    fastest {}
} -returnCodes error -result {no slew to compare}

test first-slew {the greatest first index_1 value is the one compared} -body {
    set path [file join $scratch two.lib]
    char::write_file $path "index_1 (\"0.05, 0.2\");\n index_1 (\"0.005, 0.2\");\n"
    set one [first_slew $path]
    char::write_file $path "index_1 (\"0.005, 0.2\");\n index_1 (\"0.05, 0.2\");\n"
    list $one [first_slew $path]
} -result {0.05 0.05}

test first-slew-none {a Liberty without an index fails} -body {
    set path [file join $scratch none.lib]
    char::write_file $path "library (x) {}\n"
    first_slew $path
} -returnCodes error -match glob -result {*none.lib holds no index_1}

test first-slew-garbled {an index that is not a number fails} -body {
    set path [file join $scratch garbled.lib]
    char::write_file $path "index_1 (\"five, 0.2\");\n"
    first_slew $path
} -returnCodes error -match glob -result {first index_1 value in *garbled.lib is 'five', not a finite number}

test kit-liberty-missing {a corner of a process the kit has no Liberty for fails} -body {
    kit_liberty {name nokit process tt vddl 0.5 temp 25}
} -returnCodes error -match glob -result {no kit Liberty for nokit at *sg13g2_stdcell_typ_0p50V_25C.lib}

foreach corner [char::corners $char::limits] {
    set name [dict get $corner name]
    set ts33 [file join $char::build lib ts33_$name.lib]
    set kit [kit_liberty $corner]

    test kit-edges-$name "at $name the first slew of every table is at or below the fastest kit edge at a VDDL input" -body {
        set first [first_slew $ts33]
        set least [fastest [slews [sta_script kit_$name $kit $ts33 [file rootname [file tail $kit]]/* [inputs_on VDDL] 0.0186]]]
        puts "$name: fastest kit edge [format %.4f [lindex $least 0]] ns ([lindex $least 1]), first slew $first ns"
        expr {$first <= [lindex $least 0]}
    } -result 1

    test own-edges-$name "at $name the first slew of every table is at or below the fastest ts33 edge at a VDDH input" -body {
        set first [first_slew $ts33]
        set logic [lmap {cell info} $char::cells {expr {[dict get $info logic] ? $cell : [continue]}}]
        set least [fastest [slews [sta_script own_$name $kit $ts33 [lmap cell $logic {string cat ts33_$name/$cell}] [inputs_on VDDH] $first]]]
        puts "$name: fastest ts33 edge [format %.4f [lindex $least 0]] ns ([lindex $least 1]), first slew $first ns"
        expr {$first <= [lindex $least 0]}
    } -result 1
}

cleanupTests
