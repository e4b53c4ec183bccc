# Liberty writer

# Largest of several values; an empty list or a value that is not a finite number is an error
proc char::greatest {values what} {
    if {[llength $values] == 0} {
        error "no value for $what"
    }
    foreach value $values {
        if {[catch {number $value $what}]} {
            error "$what: '$value' is not a finite number"
        }
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}

# The slowest side state at each grid point: point-by-point greatest of several tables
proc char::slowest {tables what} {
    set result {}
    foreach point [dict keys [lindex $tables 0]] {
        set values {}
        foreach table $tables {
            if {![dict exists $table $point]} {
                error "$what: a side state has no value at point $point"
            }
            lappend values [dict get $table $point]
        }
        dict set result $point [greatest $values "$what at $point"]
    }
    return $result
}

# A state's leakage summed over its supplies
proc char::state_total {power} {
    set total 0.0
    foreach {supply watts} $power {
        set total [expr {$total + $watts}]
    }
    return $total
}

# Worst leakage state: the state with the greatest total over all supplies
proc char::worst_state {states what} {
    set totals {}
    foreach {when power} $states {
        lappend totals [state_total $power]
    }
    return [greatest $totals $what]
}

# The least load at which a slew table reaches max_transition over its input slews, by
# linear interpolation between the loads that bracket it, or nothing where no row reaches it
proc char::reach_load {table grid limit what} {
    set loads [dict get $grid loads]
    set least ""
    set i 0
    foreach slew [dict get $grid slews] {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set value [dict get $table ${i}_$j]
            if {$value < $limit} {
                continue
            }
            if {$j == 0} {
                error "$what: the transition at the least load ([lindex $loads 0] pF, slew $slew ns) is already $value ns, past max_transition $limit ns"
            }
            set below [dict get $table ${i}_[expr {$j - 1}]]
            set low [lindex $loads $j-1]
            set high [lindex $loads $j]
            set crossing [expr {$low + ($limit - $below) / ($value - $below) * ($high - $low)}]
            if {$least eq "" || $crossing < $least} {
                set least $crossing
            }
            break
        }
        incr i
    }
    return $least
}

# max_capacitance of every output of every logic cell: the least load at which any of its
# transitions at the limit corner reaches max_transition. The load index must reach it.
proc char::capacitance_limits {cells figures corner} {
    variable max_transition
    set limits {}
    foreach cell $cells {
        set info [cell_info $cell]
        if {![dict get $info logic]} {
            continue
        }
        foreach {output function} [dict get $info outputs] {
            set least ""
            dict for {input sides} [dict get $figures $cell arcs] {
                dict for {side outputs} $sides {
                    if {![dict exists $outputs $output]} {
                        continue
                    }
                    dict for {edge tables} [dict get $outputs $output] {
                        set load [reach_load [dict get $tables slew] [grid $cell] $max_transition \
                            "$cell $output after $input $edge at $corner"]
                        if {$load ne "" && ($least eq "" || $load < $least)} {
                            set least $load
                        }
                    }
                }
            }
            if {$least eq ""} {
                error "$cell: no transition of $output at $corner reaches max_transition $max_transition ns\
                    within the load index, which stops at [lindex [dict get [grid $cell] loads] end] pF"
            }
            dict set limits $cell $output $least
        }
    }
    return $limits
}

proc char::lef_area {path cell} {
    set text [read_file $path LEF]
    if {![regexp "MACRO $cell\\M.*?SIZE (\\S+) BY (\\S+) ;" $text -> width height]} {
        error "$path gives no SIZE for $cell"
    }
    return [format %.4f [expr {$width * $height}]]
}

proc char::when_string {vector} {
    set terms {}
    foreach {pin level} $vector {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc char::format_list {values} {
    return [join [lmap value $values {format %.6g $value}] ", "]
}

proc char::table_lines {indent kind template grid table} {
    set rows {}
    set count [llength [dict get $grid loads]]
    if {[dict size $table] != [llength [dict get $grid slews]] * $count} {
        error "$kind has [dict size $table] values for a [llength [dict get $grid slews]] by $count grid"
    }
    for {set i 0} {$i < [llength [dict get $grid slews]]} {incr i} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            if {![dict exists $table ${i}_$j]} {
                error "$kind has no value at point ${i}_$j of its [llength [dict get $grid slews]] by $count grid"
            }
            lappend row [dict get $table ${i}_$j]
        }
        lappend rows "\"[format_list $row]\""
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$kind ($template) \{" \
        "$pad  index_1 (\"[format_list [dict get $grid slews]]\");" \
        "$pad  index_2 (\"[format_list [dict get $grid loads]]\");" \
        "$pad  values ( \\"]
    set last [expr {[llength $rows] - 1}]
    set index 0
    foreach row $rows {
        lappend lines "$pad    $row[expr {$index < $last ? ", \\" : " \\"}]"
        incr index
    }
    lappend lines "$pad  );" "$pad\}"
    return $lines
}

# figures: per cell, a dict of area, leakage {when {supply pW}}, capacitance
# {pin {rise fall}} and arcs {input {side {output {edge {delay slew energy tables}}}}},
# each already passed by check_figures; limits: max_capacitance per cell and output
proc char::library_lines {corner cells figures limits} {
    variable max_transition
    set name ts33_[dict get $corner name]
    set vdd [dict get $corner vdd]
    set vddl [dict get $corner vddl]
    set temp [dict get $corner temp]
    set lines [list \
        "/* Generated by char/char.tcl from ngspice runs on signoff's extracted netlists; do not edit. */" \
        "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1pW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.005;" \
        "  default_input_pin_cap : 0.005;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : $max_transition;" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  voltage_map (VDDH, $vdd);" \
        "  voltage_map (VDDL, $vddl);" \
        "  voltage_map (VSS, 0);" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $name;"]

    variable families
    foreach family [lsort [dict keys $families]] {
        set grid [dict get $families $family]
        lappend lines "  lu_table_template (${family}_delay) \{" \
            "    variable_1 : input_net_transition;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[format_list [dict get $grid slews]]\");" \
            "    index_2 (\"[format_list [dict get $grid loads]]\");" \
            "  \}" \
            "  power_lut_template (${family}_energy) \{" \
            "    variable_1 : input_transition_time;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 (\"[format_list [dict get $grid slews]]\");" \
            "    index_2 (\"[format_list [dict get $grid loads]]\");" \
            "  \}"
    }

    foreach cell $cells {
        if {![dict exists $figures $cell]} {
            error "no figures for $cell at [dict get $corner name]"
        }
        lappend lines {*}[cell_lines $cell [dict get $figures $cell] \
            [expr {[dict exists $limits $cell] ? [dict get $limits $cell] : {}}]]
    }
    lappend lines "\}"
    return $lines
}

# Every figure that a logic cell's Liberty needs, finite and of its sign: a
# state's leakage per supply at least 0, capacitance, delay and slew above 0, and
# an edge's charge from every supply
proc char::check_figures {cell corner figures} {
    set info [cell_info $cell]
    set what "$cell at $corner"
    if {![dict exists $figures area] || [catch {number [dict get $figures area] "$what area"} area] || $area <= 0} {
        error "$what: no positive area"
    }
    if {![dict get $info logic]} {
        return
    }

    set states [expr {[dict exists $figures leakage] ? [dict get $figures leakage] : {}}]
    foreach vector [vectors $cell] {
        set found {}
        foreach {when power} $states {
            if {$when eq $vector} {
                lappend found $power
            }
        }
        if {[llength $found] != 1} {
            error "$what: leakage state [when_string $vector] has [llength $found] results, not one"
        }
        set power [lindex $found 0]
        if {[lsort [dict keys $power]] ne [lsort [dict get $info supplies]]} {
            error "$what: leakage state [when_string $vector] gives supplies {[dict keys $power]}, not {[dict get $info supplies]}"
        }
        dict for {supply watts} $power {
            if {[catch {number $watts x}] || $watts < 0} {
                error "$what: leakage of state [when_string $vector] from $supply is '$watts', not a finite number of at least 0"
            }
        }
    }
    if {[llength $states] != 2 * [llength [vectors $cell]]} {
        error "$what: [expr {[llength $states] / 2}] leakage results for [llength [vectors $cell]] states"
    }

    foreach {pin supply} [dict get $info inputs] {
        foreach edge {rise fall} {
            if {![dict exists $figures capacitance $pin $edge]
                    || [catch {number [dict get $figures capacitance $pin $edge] x} value] || $value <= 0} {
                error "$what: no positive $edge capacitance of $pin"
            }
        }
        if {![dict exists $figures arcs $pin] || [dict size [dict get $figures arcs $pin]] == 0} {
            error "$what: no arc from $pin"
        }
        dict for {side outputs} [dict get $figures arcs $pin] {
            dict for {output edges} $outputs {
                dict for {edge tables} $edges {
                    foreach figure {delay slew charge} {
                        if {![dict exists $tables $figure]} {
                            error "$what: $pin to $output $edge has no $figure table"
                        }
                        dict for {point value} [dict get $tables $figure] {
                            if {$figure eq "charge"} {
                                if {[catch {lsort [dict keys $value]} supplies] || $supplies ne [lsort [dict get $info supplies]]} {
                                    error "$what: $pin to $output $edge charge at point $point is '$value', not one per supply"
                                }
                                dict for {supply charge} $value {
                                    if {[catch {number $charge x}]} {
                                        error "$what: $pin to $output $edge charge from $supply at point $point is '$charge'"
                                    }
                                }
                            } elseif {[catch {number $value x}] || $value <= 0} {
                                error "$what: $pin to $output $edge $figure at point $point is '$value'"
                            }
                        }
                    }
                }
            }
        }
    }
}

# A cell with an input in the VDDL domain. Synthesis must never map 3.3 V logic onto
# it, so it is dont_use and placed by name.
proc char::low_side {cell} {
    foreach {pin supply} [dict get [cell_info $cell] inputs] {
        if {$supply eq "VDDL"} {
            return 1
        }
    }
    return 0
}

proc char::cell_lines {cell figures limits} {
    variable max_transition
    set info [cell_info $cell]
    set lines [list "  cell ($cell) \{" "    area : [dict get $figures area];"]
    if {![dict get $info logic]} {
        lappend lines "    dont_use : true;" "    dont_touch : true;"
        if {[dict get $info filler]} {
            lappend lines "    is_filler_cell : true;"
        }
    } elseif {[low_side $cell]} {
        lappend lines "    dont_use : true;"
    }
    foreach supply [dict get $info supplies] {
        lappend lines "    pg_pin ($supply) \{" "      pg_type : primary_power;" "      voltage_name : $supply;" "    \}"
    }
    set ground [dict get $info ground]
    lappend lines "    pg_pin ($ground) \{" "      pg_type : primary_ground;" "      voltage_name : $ground;" "    \}"

    if {![dict get $info logic]} {
        lappend lines "    cell_leakage_power : 0;" "  \}"
        return $lines
    }

    set shifter [dict get $info shifter]
    if {[dict size $shifter] > 0} {
        lappend lines "    is_level_shifter : true;" \
            "    level_shifter_type : LH;" \
            "    input_voltage_range ([join [dict get $shifter input_range] {, }]);" \
            "    output_voltage_range ([join [dict get $shifter output_range] {, }]);"
    }
    set isolation [dict get $info isolation]
    if {[dict size $isolation] > 0} {
        lappend lines "    is_isolation_cell : true;"
    }

    # One group per state with the total over every supply. OpenSTA weighs cell_leakage_power
    # by the probability left over from groups of nonzero value, so groups per supply pin, some
    # of them zero, made report_power add the worst state on top of the state set by duty.
    set states [dict get $figures leakage]
    lappend lines "    cell_leakage_power : [format %.6g [worst_state $states "$cell leakage"]];"
    foreach {vector power} $states {
        lappend lines "    leakage_power () \{" \
            "      when : \"[when_string $vector]\";" \
            "      value : [format %.6g [state_total $power]];" \
            "    \}"
    }

    set grid [grid $cell]
    set family [dict get $info family]
    foreach {pin supply} [dict get $info inputs] {
        set capacitance [dict get $figures capacitance $pin]
        set rise [dict get $capacitance rise]
        set fall [dict get $capacitance fall]
        lappend lines "    pin ($pin) \{" \
            "      direction : input;" \
            "      related_power_pin : $supply;" \
            "      related_ground_pin : $ground;" \
            "      capacitance : [format %.6g [greatest [list $rise $fall] "$cell $pin capacitance"]];" \
            "      rise_capacitance : [format %.6g $rise];" \
            "      fall_capacitance : [format %.6g $fall];" \
            "      max_transition : $max_transition;"
        if {[dict exists $shifter data] && $pin in [dict get $shifter data]} {
            lappend lines "      level_shifter_data_pin : true;"
        }
        if {[dict exists $shifter enable] && $pin in [dict get $shifter enable]} {
            lappend lines "      level_shifter_enable_pin : true;"
        }
        if {[dict exists $isolation data] && $pin in [dict get $isolation data]} {
            lappend lines "      isolation_cell_data_pin : true;"
        }
        if {[dict exists $isolation enable] && $pin in [dict get $isolation enable]} {
            lappend lines "      isolation_cell_enable_pin : true;"
        }
        lappend lines "    \}"
    }

    foreach {output function} [dict get $info liberty_function] {
        lappend lines "    pin ($output) \{" \
            "      direction : output;" \
            "      function : \"$function\";" \
            "      related_power_pin : VDDH;" \
            "      related_ground_pin : $ground;" \
            "      max_capacitance : [format %.4g [dict get $limits $output]];"
        foreach {input supply} [dict get $info inputs] {
            set sides [dict get $figures arcs $input]
            lappend lines "      timing () \{" \
                "        related_pin : \"$input\";" \
                "        timing_sense : [timing_sense $cell $input $output];" \
                "        timing_type : combinational;"
            foreach {kind table} {cell_rise {rise delay} rise_transition {rise slew} \
                                  cell_fall {fall delay} fall_transition {fall slew}} {
                lassign $table edge figure
                set tables {}
                foreach {side outputs} $sides {
                    if {[dict exists $outputs $output $edge $figure]} {
                        lappend tables [dict get $outputs $output $edge $figure]
                    }
                }
                lappend lines {*}[table_lines 8 $kind ${family}_delay $grid \
                    [slowest $tables "$cell $input to $output $kind"]]
            }
            lappend lines "      \}" "      internal_power () \{" "        related_pin : \"$input\";"
            foreach {kind edge} {rise_power rise fall_power fall} {
                set tables {}
                foreach {side outputs} $sides {
                    if {[dict exists $outputs $output $edge energy]} {
                        lappend tables [dict get $outputs $output $edge energy]
                    }
                }
                lappend lines {*}[table_lines 8 $kind ${family}_energy $grid \
                    [slowest $tables "$cell $input to $output $kind"]]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }
    lappend lines "  \}"
    return $lines
}
