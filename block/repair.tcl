# Repair of max_capacitance and max_transition violations, and the checks of the limits

# The violations among the rows of report_check_types -max_slew -max_capacitance, as
# {check pin limit value} lists. A section may be left out when no pin has its limit.
# Every line must be a header, a rule, a blank or a row.
proc block::parse_violations {text} {
    set violations {}
    set section ""
    set seen {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^max (slew|capacitance)$} $line -> check]} {
            set section $check
            lappend seen $check
        } elseif {[string trim $line] eq "" || [regexp {^-+$} $line]} {
            continue
        } elseif {$section ne "" && [regexp {^Pin\s+Limit\s+(Slew|Cap)\s+Slack$} $line]} {
            continue
        } elseif {$section ne "" && [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\((VIOLATED|MET)\)$} $line -> pin limit value slack state]
                && [string is double -strict $limit] && [string is double -strict $value]
                && [string is double -strict $slack]} {
            if {$state eq "VIOLATED"} {
                lappend violations [list $section $pin $limit $value]
            }
        } else {
            error "report_check_types line $number cannot be read: '$line'"
        }
    }
    foreach check {slew capacitance} {
        if {[llength [lsearch -all -exact $seen $check]] > 1} {
            error "report_check_types holds more than one max $check section"
        }
    }
    return $violations
}

# The violations in the design now, each with its net: {check pin limit value net}.
# OpenSTA's -violators and its counts leave out a capacitance less than 1 fF over its
# limit, so every pin is reported, and its worst slacks must agree with the rows.
proc block::violations {scratch} {
    set block [ord::get_db_block]
    set pins [expr {[llength [$block getITerms]] + [llength [$block getBTerms]]}]
    report_check_types -max_slew -max_capacitance -max_count $pins -digits 4 > $scratch
    set violations [parse_violations [char::read_file $scratch "report of report_check_types"]]
    foreach {check counted worst} [list \
            slew [sta::max_slew_violation_count] [sta::max_slew_check_slack] \
            capacitance [sta::max_capacitance_violation_count] [sta::max_capacitance_check_slack]] {
        set listed [llength [lsearch -all -exact -index 0 $violations $check]]
        if {$listed < $counted || ($listed > 0) != ($worst < 0)} {
            error "report_check_types lists $listed max $check violations, OpenSTA counts $counted with a worst slack of $worst"
        }
    }
    lmap violation $violations {
        set pin [lindex $violation 1]
        if {[string first / $pin] >= 0} {
            set iterm [$block findITerm $pin]
            set net [expr {$iterm eq "NULL" ? "NULL" : [$iterm getNet]}]
        } else {
            set bterm [$block findBTerm $pin]
            set net [expr {$bterm eq "NULL" ? "NULL" : [$bterm getNet]}]
        }
        if {$net eq "NULL"} {
            error "report_check_types names pin $pin, which has no net"
        }
        list {*}$violation [$net getName]
    }
}

proc block::describe {violation} {
    lassign $violation check pin limit value net
    set unit [expr {$check eq "slew" ? "ns" : "pF"}]
    set check [expr {$check eq "slew" ? "max_transition" : "max_capacitance"}]
    return "net $net: $check at $pin is $value $unit, limit $limit $unit"
}

# Splits net into groups of loads, each fed by a pair of pair_cell placed at the
# group's middle. A group holds loads of at most half the pair cell's max_capacitance,
# which leaves the rest for its wire.
proc block::split_net {net_name liberty count} {
    variable pair_cell
    set block [ord::get_db_block]
    set net [$block findNet $net_name]
    set limit [dict get $liberty $pair_cell Y max_capacitance]
    set loads {}
    foreach iterm [$net getITerms] {
        if {[$iterm isInputSignal]} {
            lassign [$iterm getAvgXY] - x y
            set master [[[$iterm getInst] getMaster] getName]
            set pin [[$iterm getMTerm] getName]
            lappend loads [list $x $y $iterm [dict get $liberty $master $pin capacitance]]
        }
    }
    set groups {}
    set group {}
    set load 0.0
    foreach entry [lsort -integer -index 0 [lsort -integer -index 1 $loads]] {
        set capacitance [lindex $entry 3]
        if {[llength $group] > 0 && $load + $capacitance > $limit / 2.0} {
            lappend groups $group
            set group {}
            set load 0.0
        }
        lappend group $entry
        set load [expr {$load + $capacitance}]
    }
    if {[llength $group] > 0} {
        lappend groups $group
    }

    set master [[ord::get_db] findMaster $pair_cell]
    foreach group $groups {
        incr count
        set x [expr {round([tcl::mathop::+ {*}[lmap entry $group {lindex $entry 0}]] / double([llength $group]))}]
        set y [expr {round([tcl::mathop::+ {*}[lmap entry $group {lindex $entry 1}]] / double([llength $group]))}]
        foreach name [list repair_${count}_a repair_${count}_b] {
            if {[$block findInst $name] ne "NULL"} {
                error "repair: the netlist already has an instance $name"
            }
        }
        foreach name [list repair_${count}_inverted repair_${count}] {
            if {[$block findNet $name] ne "NULL"} {
                error "repair: the netlist already has a net $name"
            }
        }
        set first [odb::dbInst_create $block $master repair_${count}_a]
        set second [odb::dbInst_create $block $master repair_${count}_b]
        set inverted [odb::dbNet_create $block repair_${count}_inverted]
        set restored [odb::dbNet_create $block repair_${count}]
        [$first findITerm A] connect $net
        [$first findITerm Y] connect $inverted
        [$second findITerm A] connect $inverted
        [$second findITerm Y] connect $restored
        # dont_touch keeps a load's cell, and OpenDB keeps its pins too
        foreach entry $group {
            set iterm [lindex $entry 2]
            set inst [$iterm getInst]
            set kept [$inst isDoNotTouch]
            $inst setDoNotTouch 0
            $iterm disconnect
            $iterm connect $restored
            $inst setDoNotTouch $kept
        }
        foreach inst [list $first $second] {
            $inst setLocation $x $y
            $inst setPlacementStatus PLACED
        }
    }
    return $count
}

# Repair

namespace eval block {
    # passes before a net still over a limit stops the flow
    variable repair_passes 8
}

# Nets over a limit, as a dict net -> its first violation. A VDDL net over a limit
# stops the flow.
proc block::flagged {vddl_nets scratch} {
    set flagged [dict create]
    foreach violation [violations $scratch] {
        set net [lindex $violation 4]
        if {$net in $vddl_nets} {
            error "repair: [describe $violation]; it reaches a VDDL-related pin, so it is dont_touch and not repaired"
        }
        if {![dict exists $flagged $net]} {
            dict set flagged $net $violation
        }
    }
    return $flagged
}

# The nets on the inputs of the net's drivers, none for an input port
proc block::upstream {net_name} {
    set nets {}
    foreach iterm [[[ord::get_db_block] findNet $net_name] getITerms] {
        if {![$iterm isOutputSignal]} {
            continue
        }
        foreach input [[$iterm getInst] getITerms] {
            if {[$input isInputSignal] && [$input getNet] ne "NULL"} {
                lappend nets [[$input getNet] getName]
            }
        }
    }
    return [lsort -unique $nets]
}

proc block::has_input_loads {net_name} {
    foreach iterm [[[ord::get_db_block] findNet $net_name] getITerms] {
        if {[$iterm isInputSignal]} {
            return 1
        }
    }
    return 0
}

# Splits the nets over a limit, except the VDDL nets, whose violation fails the
# block, and returns the number of pairs placed. A slow edge on a driver's input
# can be all that puts its net over, so a pass splits only the nets whose drivers
# have no input over a limit, and the next pass times the block again. A net
# without input loads (a loaded output port) is left to check_limits, and a net
# still split after repair_passes passes stops the flow.
proc block::repair {liberty vddl_nets scratch} {
    variable repair_passes
    set count 0
    for {set pass 1} {1} {incr pass} {
        estimate_parasitics -placement
        set flagged [flagged $vddl_nets $scratch]
        set nets {}
        dict for {net violation} $flagged {
            set waiting 0
            foreach input [upstream $net] {
                if {[dict exists $flagged $input]} {
                    set waiting 1
                }
            }
            if {!$waiting && [has_input_loads $net]} {
                lappend nets $net
            }
        }
        if {[llength $nets] == 0} {
            return $count
        }
        if {$pass > $repair_passes} {
            set net [lindex $nets 0]
            error "repair: after $repair_passes passes, [describe [dict get $flagged $net]]"
        }
        set split {}
        foreach net $nets {
            set before $count
            set count [split_net $net $liberty $count]
            set pairs [expr {$count - $before}]
            lappend split "$net into $pairs pair[expr {$pairs == 1 ? {} : {s}}]"
        }
        puts "repair: pass $pass splits [join $split {, }]"
    }
}

# No violation left, with parasitics from the placement or the global routes
proc block::check_limits {kind scratch} {
    estimate_parasitics $kind
    set violations [violations $scratch]
    if {[llength $violations] > 0} {
        error "limits after [string range $kind 1 end]: [llength $violations] violations, first [describe [lindex $violations 0]]"
    }
}

# Limits after routing

proc block::rcx_rules {} {
    file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx IHP_rcx_patterns.rules
}

# The nets of a SPEF as a dict net -> total capacitance, by the names of its name map
proc block::spef_nets {path} {
    set names [dict create]
    set nets [dict create]
    set mapping 0
    set number 0
    foreach line [split [char::read_file $path SPEF] \n] {
        incr number
        if {[regexp {^\*NAME_MAP\s*$} $line]} {
            set mapping 1
        } elseif {$mapping && [regexp {^(\*\d+)\s+(\S+)\s*$} $line -> index name]} {
            dict set names $index [string map {\\ {}} $name]
        } elseif {[string match {\*D_NET*} $line]} {
            set mapping 0
            if {![regexp {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $line -> net capacitance]
                    || ![string is double -strict $capacitance]} {
                error "SPEF $path line $number cannot be read: '$line'"
            }
            if {[dict exists $names $net]} {
                set net [dict get $names $net]
            }
            dict set nets [string map {\\ {}} $net] $capacitance
        } elseif {[regexp {^\*[A-Z]} $line]} {
            set mapping 0
        }
    }
    return $nets
}

# The SPEF holds every net named. OpenSTA keeps its estimate of a net that the SPEF
# leaves out, so a net left out would be checked on the estimate.
proc block::check_spef {path nets} {
    set extracted [spef_nets $path]
    if {[dict size $extracted] == 0} {
        error "no net extracted into $path"
    }
    foreach net $nets {
        if {![dict exists $extracted $net]} {
            error "net $net is not in $path"
        }
    }
    return $extracted
}

# The counts of report_parasitic_annotation: {unannotated partial}
proc block::parse_annotation {text} {
    if {![regexp -line {^Found (\d+) unannotated drivers\.$} $text -> unannotated]
            || ![regexp -line {^Found (\d+) partially unannotated drivers\.$} $text -> partial]} {
        error "report_parasitic_annotation cannot be read: '[string trim $text]'"
    }
    return [list $unannotated $partial]
}

# Every net with a driver and a load, except the supplies
proc block::routed_nets {} {
    set nets {}
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} {
            continue
        }
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
            lappend nets [$net getName]
        }
    }
    return $nets
}

# No violation left, with the parasitics of the routed block extracted by OpenRCX
# into routed.spef beside scratch, which OpenSTA reads in place of the estimate
proc block::check_routed_limits {scratch {rules ""}} {
    if {$rules eq ""} {
        set rules [rcx_rules]
    }
    if {![file isfile $rules]} {
        error "limits after routing: no OpenRCX rules at $rules"
    }
    set spef [file join [file dirname $scratch] routed.spef]
    file delete $spef

    # extraction
    if {[catch {
        caught [list define_process_corner -ext_model_index 0 X]
        caught [list extract_parasitics -ext_model_file $rules]
        caught [list write_spef $spef]
        check_spef $spef [routed_nets]
    } message]} {
        error "limits after routing: extraction failed: $message"
    }

    # annotation
    if {[catch {caught [list read_spef $spef]} text]} {
        error "limits after routing: read_spef: $text"
    }
    if {[regexp -line {^\[WARNING [A-Z]+-\d+\] .*$} $text line]} {
        error "limits after routing: read_spef: $line"
    }
    report_parasitic_annotation > $scratch
    lassign [parse_annotation [char::read_file $scratch "report of report_parasitic_annotation"]] unannotated partial
    if {$unannotated + $partial > 0} {
        error "limits after routing: after read_spef, $unannotated drivers have no parasitics and $partial only some"
    }

    set violations [violations $scratch]
    if {[llength $violations] > 0} {
        error "limits after routing: [llength $violations] violations, first [describe [lindex $violations 0]]"
    }
}
