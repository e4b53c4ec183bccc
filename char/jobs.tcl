# Characterisation jobs: one cell, one corner, one arc or measurement each

# Deck lines that drive an input with a settling edge and two measured edges:
# it starts high, falls at ts, rises at t1 and falls again at t2
proc char::edge_source {pin volts} {
    return "v_$pin $pin 0 pwl(0 $volts {ts} $volts {ts+quick} 0 {t1} 0 {t1+ramp} $volts {t2} $volts {t2+ramp} 0)"
}

proc char::edge_times {slew load settle} {
    set ramp [ramp $slew]
    set quick 0.05
    set ts 0.2
    set window [expr {$settle + 2.0 * $ramp + 100.0 * $load}]
    set t1 [expr {$ts + $quick + $window}]
    set t2 [expr {$t1 + $ramp + $window}]
    set stop [expr {$t2 + $ramp + $window}]
    return [dict create ramp $ramp quick $quick ts $ts t1 $t1 t2 $t2 stop $stop]
}

# One arc job: every grid point of one input, in one side state, in one ngspice run
proc char::arc_job {folder cell corner input side netlist} {
    set info [cell_info $cell]
    set grid [grid $cell]
    set supply [dict get [dict get $info inputs] $input]
    set vin [supply_volts $corner $supply]
    set vdd [dict get $corner vdd]

    # outputs that switch on the rising and the falling input edge
    set switching {}
    foreach edge {rise fall} {
        foreach {sides output outedge} [arc_edges $cell $input $edge] {
            if {$sides eq $side} {
                dict set switching $edge $output $outedge
            }
        }
    }
    if {[dict size $switching] == 0} {
        error "$cell: no output switches from $input in side state $side"
    }

    set lines [list "* $cell from $input, side state {$side}, corner [dict get $corner name]"]
    lappend lines {*}[model_lines $corner]
    lappend lines ".param ramp=1n quick=0.05n ts=0.2n t1=1n t2=2n cload=1f"
    lappend lines {*}[supply_lines $corner]
    foreach {pin level} $side {
        set volts [supply_volts $corner [dict get [dict get $info inputs] $pin]]
        lappend lines "v_$pin $pin 0 [expr {$level ? $volts : 0}]"
    }
    lappend lines [edge_source $input $vin]
    foreach {output function} [dict get $info outputs] {
        lappend lines "c_$output $output 0 \{cload\}"
    }
    lappend lines {*}[dict get $netlist body]
    lappend lines .control "set num_threads=1"

    set expected {}
    set supplies [dict get $info supplies]
    set i 0
    foreach slew [dict get $grid slews] {
        set j 0
        foreach load [dict get $grid loads] {
            set times [edge_times $slew $load [dict get $grid settle]]
            dict with times {}
            lappend lines "alterparam ramp=${ramp}n" "alterparam ts=${ts}n" "alterparam t1=${t1}n" \
                "alterparam t2=${t2}n" "alterparam cload=${load}p" reset {*}[tran_lines 5p ${stop}n]
            set point ${i}_$j
            foreach {edge start end} [list rise $t1 $t2 fall $t2 $stop] {
                set index [expr {$edge eq "rise" ? 1 : 2}]
                foreach {output outedge} [expr {[dict exists $switching $edge] ? [dict get $switching $edge] : {}}] {
                    set measures [list \
                        "d${index}_$output trig v($input) val=[expr {$vin / 2.0}] td=${start}n $edge=1 targ v($output) val=[expr {$vdd / 2.0}] td=${start}n $outedge=1" \
                        "lo${index}_$output when v($output)=[expr {$vdd * 0.2}] td=${start}n $outedge=1" \
                        "hi${index}_$output when v($output)=[expr {$vdd * 0.8}] td=${start}n $outedge=1" \
                        "end${index}_$output find v($output) at=[expr {$end - 0.01}]n"]
                    foreach measure $measures {
                        set name [lindex $measure 0]
                        lappend lines "meas tran $measure" "echo \"result ${name}_$point \$&$name\""
                        lappend expected ${name}_$point
                    }
                }
                foreach supply $supplies {
                    set source v[string tolower $supply]
                    set name q${index}_$supply
                    lappend lines "meas tran $name integ i($source) from=${start}n to=${end}n" \
                        "echo \"result ${name}_$point \$&$name\""
                    lappend expected ${name}_$point
                }
            }
            incr j
        }
        incr i
    }
    lappend lines .endc .end
    write_deck $folder arc.sp $lines
    set results [parse_results [run_ngspice $folder arc.sp] $expected]
    return [arc_figures $cell $corner $input $switching $results]
}

# Energy (J) that one supply gives an edge beyond its standing currents: the charge that
# it delivers over the window less the current of the state before the edge up to the
# input's 50% crossing and of the state after it from there to the window's end. The
# charge is the source's, negative when the supply delivers; the currents are delivered
# (A); times in ns.
proc char::supply_energy {volts charge before after start cross end} {
    set standing [expr {($before * ($cross - $start) + $after * ($end - $cross)) * 1e-9}]
    return [expr {$volts * (-$charge - $standing)}]
}

proc char::write_deck {folder name lines} {
    write_file [file join $folder $name] [join $lines \n]\n
}

# Delay and slew tables, and each supply's charge over the edge's window, from one arc
# job's raw results; the Liberty's writer turns the charges into energies (arc_energies)
proc char::arc_figures {cell corner input switching results} {
    set info [cell_info $cell]
    set grid [grid $cell]
    set vdd [dict get $corner vdd]
    set figures {}
    set i 0
    foreach slew [dict get $grid slews] {
        set j 0
        foreach load [dict get $grid loads] {
            set times [edge_times $slew $load [dict get $grid settle]]
            set point ${i}_$j
            foreach {edge index start end} [list rise 1 [dict get $times t1] [dict get $times t2] \
                                                 fall 2 [dict get $times t2] [dict get $times stop]] {
                if {![dict exists $switching $edge]} {
                    continue
                }
                set charges {}
                foreach supply [dict get $info supplies] {
                    dict set charges $supply [dict get $results q${index}_${supply}_$point]
                }
                foreach {output outedge} [dict get $switching $edge] {
                    set rail [expr {$outedge eq "rise" ? $vdd : 0.0}]
                    set what "$cell $output after $input $edge at slew $slew ns, load $load pF"
                    settled [dict get $results end${index}_${output}_$point] $rail $vdd $what
                    set delay [expr {[dict get $results d${index}_${output}_$point] * 1e9}]
                    # 20% before 80% on a rising output, 80% before 20% on a falling one
                    set slewout [expr {([dict get $results hi${index}_${output}_$point] \
                                      - [dict get $results lo${index}_${output}_$point]) * 1e9}]
                    if {$outedge eq "fall"} {
                        set slewout [expr {-$slewout}]
                    }
                    set window [expr {$end - $start}]
                    foreach {name value} [list delay $delay slew $slewout] {
                        if {$value <= 0 || $value >= $window} {
                            error "$what: $name [format %.4g $value] ns lies outside the edge's window of 0 to [format %.4g $window] ns"
                        }
                    }
                    dict set figures $output $outedge delay $point $delay
                    dict set figures $output $outedge slew $point $slewout
                    dict set figures $output $outedge charge $point $charges
                }
            }
            incr j
        }
        incr i
    }
    return $figures
}

# The leakage result (pW by supply) of one input state of a cell
proc char::state_power {cell leakage vector} {
    foreach {when power} $leakage {
        if {$when eq $vector} {
            return $power
        }
    }
    error "$cell: no leakage result for the state [when_string $vector]"
}

# The energy tables (pJ) of one arc job's outputs, from its charges and the leakage
# results of the input's two states with the side state held: each supply's charge over
# the window less the state before the edge up to the input's 50% crossing and the state
# after it from there on, summed over the supplies, less CV^2 of the load on a rising output
proc char::arc_energies {cell corner input side outputs leakage} {
    set info [cell_info $cell]
    set grid [grid $cell]
    set vdd [dict get $corner vdd]

    # delivered current (A) of each supply with the input low (0) and high (1)
    set standing {}
    foreach level {0 1} {
        set vector {}
        foreach {pin supply} [dict get $info inputs] {
            dict set vector $pin [expr {$pin eq $input ? $level : [dict get $side $pin]}]
        }
        set power [state_power $cell $leakage $vector]
        foreach supply [dict get $info supplies] {
            dict set standing $level $supply [expr {[dict get $power $supply] * 1e-12 / [supply_volts $corner $supply]}]
        }
    }

    foreach edge {rise fall} {
        set from [expr {$edge eq "rise" ? 0 : 1}]
        foreach {sides output outedge} [arc_edges $cell $input $edge] {
            if {$sides ne $side} {
                continue
            }
            if {![dict exists $outputs $output $outedge charge]} {
                error "$cell: the arc from $input in side state {$side} has no charges for $output $outedge"
            }
            set energies {}
            dict for {point charges} [dict get $outputs $output $outedge charge] {
                lassign [split $point _] i j
                set load [lindex [dict get $grid loads] $j]
                set times [edge_times [lindex [dict get $grid slews] $i] $load [dict get $grid settle]]
                lassign [dict get {rise {t1 t2} fall {t2 stop}} $edge] first last
                set start [dict get $times $first]
                set end [dict get $times $last]
                # the input crosses 50% half its ramp after the edge starts
                set cross [expr {$start + [dict get $times ramp] / 2.0}]
                set energy 0.0
                foreach supply [dict get $info supplies] {
                    set energy [expr {$energy + [supply_energy [supply_volts $corner $supply] \
                        [dict get $charges $supply] [dict get $standing $from $supply] \
                        [dict get $standing [expr {1 - $from}] $supply] $start $cross $end]}]
                }
                if {$outedge eq "rise"} {
                    set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                }
                # pJ, the Liberty energy unit with pF and V
                dict set energies $point [expr {$energy * 1e12}]
            }
            dict set outputs $output $outedge energy $energies
            dict unset outputs $output $outedge charge
        }
    }
    return $outputs
}

# Input capacitance: charge that the input source delivers over one edge, over the swing
proc char::capacitance_job {folder cell corner input netlist} {
    set info [cell_info $cell]
    set side {}
    foreach {pin supply} [dict get $info inputs] {
        if {$pin ne $input} {
            dict set side $pin 0
        }
    }
    set vin [supply_volts $corner [dict get [dict get $info inputs] $input]]
    set times [edge_times 0.05 0.001 [dict get [grid $cell] settle]]
    dict with times {}

    set lines [list "* $cell input capacitance of $input, corner [dict get $corner name]"]
    lappend lines {*}[model_lines $corner]
    lappend lines ".param ramp=${ramp}n quick=${quick}n ts=${ts}n t1=${t1}n t2=${t2}n"
    lappend lines {*}[supply_lines $corner]
    foreach {pin level} $side {
        lappend lines "v_$pin $pin 0 0"
    }
    lappend lines [edge_source $input $vin]
    foreach {output function} [dict get $info outputs] {
        lappend lines "c_$output $output 0 1f"
    }
    lappend lines {*}[dict get $netlist body]
    lappend lines .control "set num_threads=1" {*}[tran_lines 1p ${stop}n] \
        "meas tran q_rise integ i(v_$input) from=${t1}n to=${t2}n" "echo \"result q_rise \$&q_rise\"" \
        "meas tran q_fall integ i(v_$input) from=${t2}n to=${stop}n" "echo \"result q_fall \$&q_fall\"" \
        .endc .end
    write_deck $folder capacitance.sp $lines
    set results [parse_results [run_ngspice $folder capacitance.sp] {q_rise q_fall}]
    return [capacitance_figures $results $vin "$cell $input"]
}

# pF; the source delivers charge on a rising edge and takes it back on a falling one
proc char::capacitance_figures {results vin what} {
    set rise [expr {-[number [dict get $results q_rise] "$what rising charge"] / $vin * 1e12}]
    set fall [expr {[number [dict get $results q_fall] "$what falling charge"] / $vin * 1e12}]
    if {!($rise > 0 && $fall > 0 && $rise < Inf && $fall < Inf)} {
        error "$what: charge over swing gives $rise and $fall pF, which must be positive"
    }
    return [dict create rise $rise fall $fall]
}

# Leakage of one input state, per supply: a short transient sets the state,
# its end values seed .nodeset, and .op gives the currents
proc char::leakage_job {folder cell corner vector netlist} {
    set info [cell_info $cell]
    set name [dict get $corner name]
    set levels [evaluate $cell $vector]
    set vdd [dict get $corner vdd]

    set sources {}
    foreach {pin level} $vector {
        set volts [supply_volts $corner [dict get [dict get $info inputs] $pin]]
        # each input makes one edge into its state, so that bistable nodes settle
        if {$level} {
            lappend sources "v_$pin $pin 0 pwl(0 0 0.5n 0 0.55n $volts)"
        } else {
            lappend sources "v_$pin $pin 0 pwl(0 $volts 0.5n $volts 0.55n 0)"
        }
    }

    set lines [list "* $cell state {$vector}, setting transient, corner $name"]
    lappend lines {*}[model_lines $corner] {*}[supply_lines $corner] {*}$sources
    lappend lines {*}[dict get $netlist body]
    lappend lines .control "set num_threads=1" {*}[tran_lines 2p 10n]
    set nodes [dict get $netlist nodes]
    set expected {}
    set index 0
    foreach node $nodes {
        lappend lines "meas tran n$index find v($node) at=10n" "echo \"result n$index \$&n$index\""
        lappend expected n$index
        incr index
    }
    lappend lines .endc .end
    write_deck $folder setting.sp $lines
    set setting [parse_results [run_ngspice $folder setting.sp] $expected]

    # the operating point needs a tighter tolerance than the transients: at 1e-4 an
    # always-on load left its node 0.3 mV above VDDH and the leakage 8% low
    set lines [list "* $cell state {$vector}, operating point, corner $name"]
    lappend lines {*}[model_lines $corner 1e-6] {*}[supply_lines $corner]
    foreach {pin level} $vector {
        set volts [supply_volts $corner [dict get [dict get $info inputs] $pin]]
        lappend lines "v_$pin $pin 0 [expr {$level ? $volts : 0}]"
    }
    set index 0
    foreach node $nodes {
        if {$node ni {VDDH VDDL VSS} && ![dict exists $vector $node]} {
            lappend lines ".nodeset v($node)=[dict get $setting n$index]"
        }
        incr index
    }
    lappend lines {*}[dict get $netlist body]
    set expected {}
    lappend lines .control "set num_threads=1" op
    foreach supply [dict get $info supplies] {
        set source v[string tolower $supply]
        lappend lines "let i_$supply = i($source)" "echo \"result i_$supply \$&i_$supply\""
        lappend expected i_$supply
    }
    foreach {output level} $levels {
        lappend lines "let v_$output = v($output)" "echo \"result v_$output \$&v_$output\""
        lappend expected v_$output
    }
    lappend lines .endc .end
    write_deck $folder op.sp $lines
    set results [parse_results [run_ngspice $folder op.sp] $expected]

    foreach {output level} $levels {
        settled [dict get $results v_$output] [expr {$level ? $vdd : 0.0}] $vdd "$cell $output in state {$vector}"
    }
    # pW per supply
    set power {}
    foreach supply [dict get $info supplies] {
        set volts [supply_volts $corner $supply]
        dict set power $supply [expr {-[dict get $results i_$supply] * $volts * 1e12}]
    }
    return $power
}
