# Netlist checks of the block flow: reading, connectivity, the domain rule and constants

namespace eval block {
    variable supplies {VDDH VDDL VSS}
    variable domain_names {VDDH 3.3 VDDL 1.2}
    # driving cells where the SDC names none, one for each domain
    variable default_drivers {VDDL {sg13g2_buf_1 X} VDDH {ts33_inv_1 Y}}
}

# Runs command with OpenROAD's messages caught and printed to the log, and
# returns {failed message text}: whether it raised an error, the error, and
# the messages
proc block::captured {command} {
    set failed [catch {tee -quiet -variable text $command} message]
    if {![info exists text]} {
        set text ""
    }
    puts -nonewline $text
    list $failed $message $text
}

# Runs command as captured does and returns its messages. An error raised by
# the command is given the text of its own [ERROR] line, because OpenROAD's
# error carries only its code.
proc block::caught {command} {
    lassign [captured $command] failed message text
    if {$failed} {
        if {[regexp -line {^\[ERROR [A-Z]+-\d+\] (.*)$} $text -> line]} {
            error $line
        }
        error $message
    }
    return $text
}

# Reading

# Links the netlist. A warning of OpenSTA's while linking is an error, above all
# STA-0201, which is all it says of a pin name that the cell lacks.
proc block::link {netlist top} {
    if {[catch {caught [list read_verilog $netlist]} message]} {
        error "netlist $netlist: $message"
    }
    if {[catch {caught [list link_design $top]} text]} {
        error "netlist: $text"
    }
    foreach line [split $text \n] {
        if {[regexp {^\[WARNING STA-0201\] (.*), instance (\S+) port (\S+) not found\.$} $line -> where instance pin]} {
            error "netlist: instance $instance has no pin $pin ($where)"
        }
        if {[regexp {^\[WARNING (STA-\d+)\] (.*)$} $line -> code warning]} {
            error "netlist: $warning ($code)"
        }
    }
}

# Reads the SDC with its commands echoed, so that a warning or an error can be
# told with the command that raised it. OpenSTA only warns of a pattern that
# matches nothing (STA-0366) and then drops the command.
proc block::read_constraints {sdc} {
    lassign [captured [list read_sdc -echo $sdc]] failed message text
    set command ""
    foreach line [split $text \n] {
        if {[regexp {^\[(WARNING|ERROR) [A-Z]+-\d+\] (.*)$} $line -> kind said]} {
            error "sdc [file tail $sdc]: '$command': $said"
        } elseif {[string trim $line] ne ""} {
            set command [string trim $line]
        }
    }
    if {$failed} {
        error "sdc [file tail $sdc]: $message"
    }
    foreach clock [all_clocks] {
        set period [get_property $clock period]
        if {![string is double -strict $period] || $period <= 0} {
            error "sdc [file tail $sdc]: clock [get_property $clock name] has a period of $period, not above 0"
        }
    }
}

# Driving cells that the SDC gives the input ports, as a dict port -> cell, and the
# ports with an input transition as a dict port -> 1, read from OpenSTA's own
# write_sdc, which names every port on a line of its own
proc block::driving_cells {scratch} {
    write_sdc -no_timestamp $scratch
    set cells [dict create]
    set transitions [dict create]
    foreach line [split [char::read_file $scratch "SDC written by OpenSTA"] \n] {
        if {[string match set_driving_cell* $line]} {
            if {![regexp {^set_driving_cell -lib_cell (\S+) .*\[get_ports \{([^{}]+)\}\]$} $line -> cell port]} {
                error "write_sdc line cannot be read: '$line'"
            }
            dict set cells $port $cell
        } elseif {[string match set_input_transition* $line]} {
            if {![regexp {^set_input_transition .*\[get_ports \{([^{}]+)\}\]$} $line -> port]} {
                error "write_sdc line cannot be read: '$line'"
            }
            dict set transitions $port 1
        }
    }
    return [dict create cells $cells transitions $transitions]
}

# Connectivity

proc block::pin_name {iterm} {
    return "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
}

proc block::is_constant {net} {
    variable supplies
    expr {[$net getSigType] in {POWER GROUND} && [$net getName] ni $supplies}
}

# A supply net of the netlist: named VDDH, VDDL or VSS, or joined to a port of that name
proc block::is_supply {net} {
    variable supplies
    if {[$net getName] in $supplies} {
        return 1
    }
    foreach bterm [$net getBTerms] {
        if {[$bterm getName] in $supplies} {
            return 1
        }
    }
    return 0
}

# The drivers of a net: cell outputs, inout pins, and input and inout ports
proc block::drivers {net} {
    set found {}
    foreach iterm [$net getITerms] {
        if {[[$iterm getMTerm] getSigType] eq "SIGNAL" && [$iterm getIoType] in {OUTPUT INOUT}} {
            lappend found $iterm
        }
    }
    foreach bterm [$net getBTerms] {
        if {[$bterm getIoType] in {INPUT INOUT}} {
            lappend found $bterm
        }
    }
    return $found
}

proc block::describe_driver {object} {
    if {[string match *dbITerm* $object]} {
        return "[pin_name $object] ([[[$object getInst] getMaster] getName])"
    }
    return "port [$object getName]"
}

# Every instance a ts33 cell, every input on a signal net, no supply used as a
# signal, one driver a net and every output port driven
proc block::check_connections {liberty} {
    set block [ord::get_db_block]
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {![dict exists $liberty $master]} {
            error "netlist: instance [$inst getName] is $master, which is not a ts33 cell"
        }
        foreach iterm [$inst getITerms] {
            if {[[$iterm getMTerm] getSigType] ne "SIGNAL"} {
                continue
            }
            set net [$iterm getNet]
            if {$net eq "NULL"} {
                if {[$iterm getIoType] in {INPUT INOUT}} {
                    error "netlist: input [[$iterm getMTerm] getName] of instance [$inst getName] ($master) is on no net"
                }
                continue
            }
            if {[is_supply $net]} {
                error "netlist: pin [pin_name $iterm] is on the supply [$net getName], which is no signal"
            }
        }
    }

    foreach net [$block getNets] {
        if {[is_supply $net] || [is_constant $net]} {
            continue
        }
        set drivers [drivers $net]
        if {[llength $drivers] > 1} {
            error "netlist: net [$net getName] has [llength $drivers] drivers:\
                [join [lsort [lmap driver $drivers {describe_driver $driver}]] {, }]"
        }
        if {[llength $drivers] == 0} {
            foreach bterm [$net getBTerms] {
                error "netlist: output port [$bterm getName] is driven by nothing"
            }
            foreach iterm [$net getITerms] {
                if {[[$iterm getMTerm] getSigType] eq "SIGNAL"} {
                    error "netlist: net [$net getName] has no driver but reaches [pin_name $iterm]"
                }
            }
        }
    }
    foreach bterm [$block getBTerms] {
        if {[$bterm getIoType] eq "OUTPUT" && [$bterm getNet] eq "NULL"} {
            error "netlist: output port [$bterm getName] is driven by nothing"
        }
    }
}

# Domains

# The domain of each top-level port that the settings declare: domains is a
# dict of name or glob pattern -> VDDL or VDDH, and every pattern must match
proc block::declared_domains {domains} {
    set block [ord::get_db_block]
    set ports [lmap bterm [$block getBTerms] {$bterm getName}]
    set declared [dict create]
    dict for {pattern domain} $domains {
        set matched [lsearch -all -inline -exact $ports $pattern]
        if {[llength $matched] == 0} {
            set matched [lsearch -all -inline -glob $ports $pattern]
        }
        if {[llength $matched] == 0} {
            error "settings: domains names '$pattern', which matches no port of the netlist"
        }
        foreach port $matched {
            if {[dict exists $declared $port] && [dict get $declared $port] ne $domain} {
                error "settings: domains puts port $port in both VDDH and VDDL"
            }
            dict set declared $port $domain
        }
    }
    return $declared
}

# The domain of a driving cell: a kit cell is in the 1.2 V domain, a ts33 cell in
# the domain of its output pins
proc block::cell_domain {cell liberty} {
    if {[string match sg13g2_* $cell]} {
        return VDDL
    }
    if {[dict exists $liberty $cell]} {
        set found {}
        dict for {pin attributes} [dict get $liberty $cell] {
            if {[dict exists $attributes direction] && [dict get $attributes direction] eq "output"} {
                lappend found [dict get $attributes related_power_pin]
            }
        }
        if {[llength [lsort -unique $found]] == 1} {
            return [lindex $found 0]
        }
    }
    error "sdc: driving cell $cell is neither a kit 1.2 V cell nor a ts33 cell with one output domain"
}

proc block::pin_domain {iterm liberty} {
    dict get $liberty [[[$iterm getInst] getMaster] getName] [[$iterm getMTerm] getName] related_power_pin
}

proc block::voltage {domain} {
    variable domain_names
    return "[dict get $domain_names $domain] V"
}

# The domain of every input port: declared, else that of its SDC driving cell,
# else that of its loads when they agree. Returns a dict port -> {domain reason}.
proc block::input_domains {liberty declared driving} {
    set domains [dict create]
    foreach bterm [[ord::get_db_block] getBTerms] {
        set port [$bterm getName]
        set net [$bterm getNet]
        if {[$bterm getIoType] ni {INPUT INOUT} || $net eq "NULL" || [is_supply $net]} {
            continue
        }
        set from_sdc ""
        if {[dict exists $driving cells $port]} {
            set cell [dict get $driving cells $port]
            set from_sdc [cell_domain $cell $liberty]
        }
        if {[dict exists $declared $port]} {
            set domain [dict get $declared $port]
            if {$from_sdc ne "" && $from_sdc ne $domain} {
                error "domain: port $port is declared $domain in the settings, but its SDC driving cell $cell is a [voltage $from_sdc] cell"
            }
            dict set domains $port [list $domain "declared $domain"]
        } elseif {$from_sdc ne ""} {
            dict set domains $port [list $from_sdc "driven by $cell in the SDC"]
        } else {
            set seen [dict create]
            foreach iterm [$net getITerms] {
                if {[$iterm getIoType] eq "INPUT"} {
                    dict lappend seen [pin_domain $iterm $liberty] [pin_name $iterm]
                }
            }
            if {[dict size $seen] > 1} {
                error "domain: input port $port reaches [voltage VDDL] inputs ([lindex [dict get $seen VDDL] 0])\
                    and [voltage VDDH] inputs ([lindex [dict get $seen VDDH] 0]); declare its domain with the setting domains"
            }
            if {[dict size $seen] == 1} {
                dict set domains $port [list [lindex [dict keys $seen] 0] "taken from its loads"]
            }
        }
    }
    return $domains
}

# The domain rule. Every net takes the domain of its driver, a constant 0 is valid
# in both domains, and every load pin and every output port with a declared domain
# must be in the domain of its net. Returns the input domains.
proc block::check_domains {liberty declared driving} {
    set inputs [input_domains $liberty $declared $driving]
    foreach net [[ord::get_db_block] getNets] {
        if {[is_supply $net]} {
            continue
        }
        if {[is_constant $net]} {
            if {[$net getSigType] eq "GROUND"} {
                continue
            }
            set domain VDDH
            set source "a constant 1"
        } else {
            set drivers [drivers $net]
            if {[llength $drivers] != 1} {
                continue
            }
            set driver [lindex $drivers 0]
            if {[string match *dbITerm* $driver]} {
                set domain [pin_domain $driver $liberty]
                set source "net [$net getName], driven by [describe_driver $driver],"
            } else {
                set port [$driver getName]
                if {![dict exists $inputs $port]} {
                    continue
                }
                lassign [dict get $inputs $port] domain reason
                set source "net [$net getName], from input port $port ($reason),"
            }
        }

        foreach iterm [$net getITerms] {
            if {[$iterm getIoType] ne "INPUT"} {
                continue
            }
            set load [pin_domain $iterm $liberty]
            if {$load eq $domain} {
                continue
            }
            if {[is_constant $net]} {
                error "domain: a constant 1 reaches [pin_name $iterm], a [voltage $load] input, and ts33 has no tie cell on VDDL"
            }
            if {$load eq "VDDH"} {
                error "domain: $source is a [voltage VDDL] net and reaches [pin_name $iterm], a [voltage VDDH] input;\
                    put a ts33 up-shifter between them"
            }
            error "domain: $source is a [voltage VDDH] net and reaches [pin_name $iterm], a [voltage VDDL] input,\
                whose thin gate must not see VDDH"
        }
        foreach bterm [$net getBTerms] {
            set port [$bterm getName]
            if {[$bterm getIoType] eq "OUTPUT" && [dict exists $declared $port] && [dict get $declared $port] ne $domain} {
                error "domain: $source is a [voltage $domain] net and reaches output port $port, declared [dict get $declared $port]"
            }
        }
    }
    return $inputs
}

# Gives every input port of a known domain without an SDC driving cell the default
# driver of its domain, so that the limits are checked on it too. The driving cell
# takes the place of an input transition that the SDC gives the port.
proc block::default_drivers {inputs driving} {
    variable default_drivers
    dict for {port entry} $inputs {
        if {[dict exists $driving cells $port]} {
            continue
        }
        lassign [dict get $default_drivers [lindex $entry 0]] cell pin
        set_driving_cell -lib_cell $cell -pin $pin [get_ports $port]
        set replaced [expr {[dict exists $driving transitions $port] ? " in place of its set_input_transition" : ""}]
        puts "block: input port $port ([voltage [lindex $entry 0]]) has no driving cell in the SDC,\
            so it is driven by $cell$replaced"
    }
}

# Constants

# ts33 has no tie cell yet, so a constant on a cell input or an output port cannot be built
proc block::check_constants {} {
    foreach net [[ord::get_db_block] getNets] {
        if {![is_constant $net]} {
            continue
        }
        set value [expr {[$net getSigType] eq "POWER" ? 1 : 0}]
        foreach iterm [$net getITerms] {
            error "netlist: pin [pin_name $iterm] is tied to a constant $value, and ts33 has no tie cell yet"
        }
        foreach bterm [$net getBTerms] {
            error "netlist: output port [$bterm getName] is tied to a constant $value, and ts33 has no tie cell yet"
        }
    }
}
