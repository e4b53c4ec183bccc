# A block on ts33 rows: floorplan on the site and row grid, taps, supplies, placement, repair
# within the slow Liberty's limits, fill and routing.
# CONFIG=SETTINGS openroad -exit -no_init block/flow.tcl, from the project's root

namespace eval block {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable site ts33_site
    # database units of the site and the row
    variable site_width 480
    variable row_height 7560
    variable tap_distance 18.0
    variable kit_liberty sg13g2_stdcell_slow_1p08V_125C.lib
    variable pair_cell ts33_inv_2
    variable settings_keys {netlist top sdc rows sites utilisation margin density views out}
}
source [file join $block::root block supplies.tcl]
source [file join $block::root char corners.tcl]

# Settings

# The settings file is a Tcl dict, with lines starting with # taken as comments.
# Paths in it are taken from its own folder, except out, which is taken from the
# folder the flow runs in. The views are the project's build by default.
proc block::settings {path} {
    variable settings_keys
    set text [char::read_file $path settings]
    set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $text}] || [llength $text] % 2 != 0} {
        error "settings $path are not a Tcl dict of names and values"
    }
    set given [dict create {*}$text]
    if {[dict size $given] != [llength $text] / 2} {
        error "settings $path name a setting twice"
    }
    dict for {key value} $given {
        if {$key ni $settings_keys} {
            error "settings $path: unknown setting $key (known: [join $settings_keys {, }])"
        }
    }
    foreach key {netlist top sdc rows out} {
        if {![dict exists $given $key]} {
            error "settings $path: no $key"
        }
    }
    set settings [dict merge {margin {6.72 7.56} density uniform} $given]

    # paths
    set folder [file dirname [file normalize $path]]
    foreach key {netlist sdc} {
        set file [file join $folder [dict get $settings $key]]
        if {![file isfile $file]} {
            error "settings $path: $key $file does not exist"
        }
        dict set settings $key $file
    }
    variable root
    if {[dict exists $settings views]} {
        dict set settings views [file join $folder [dict get $settings views]]
    } else {
        dict set settings views [file join $root build]
    }

    # rows and sites
    set rows [dict get $settings rows]
    if {![string is integer -strict $rows] || $rows < 1} {
        error "settings $path: rows is '$rows', not a whole number above 0"
    }
    set sized [expr {[dict exists $settings sites] + [dict exists $settings utilisation]}]
    if {$sized != 1} {
        error "settings $path: give either sites or utilisation, not [expr {$sized ? "both" : "neither"}]"
    }
    if {[dict exists $settings sites]} {
        set sites [dict get $settings sites]
        if {![string is integer -strict $sites] || $sites < 1} {
            error "settings $path: sites is '$sites', not a whole number above 0"
        }
    } else {
        set utilisation [dict get $settings utilisation]
        if {![string is double -strict $utilisation] || $utilisation <= 0 || $utilisation >= 1} {
            error "settings $path: utilisation is '$utilisation', not a fraction between 0 and 1"
        }
    }
    set margin [dict get $settings margin]
    if {[llength $margin] == 1} {
        set margin [list $margin $margin]
    }
    if {[llength $margin] != 2 || ![string is double -strict [lindex $margin 0]]
            || ![string is double -strict [lindex $margin 1]]
            || [lindex $margin 0] < 0 || [lindex $margin 1] < 0} {
        error "settings $path: margin is '[dict get $settings margin]', not one or two lengths in um"
    }
    dict set settings margin $margin
    set density [dict get $settings density]
    if {$density ne "uniform" && (![string is double -strict $density] || $density <= 0 || $density > 1)} {
        error "settings $path: density is '$density', not uniform or a fraction above 0 and at most 1"
    }
    return $settings
}

# Liberty pins

# Pin attributes of a Liberty as a dict cell -> pin -> attribute -> value, read from the
# library's own text, because OpenSTA keeps no related_power_pin for Tcl
proc block::liberty_pins {path} {
    set text [char::read_file $path Liberty]
    set pins [dict create]
    set depth 0
    set cell ""
    set pin ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$depth == 1 && [regexp {^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{\s*$} $line -> cell]} {
            dict set pins $cell {}
        } elseif {$depth == 2 && $cell ne ""
                && [regexp {^\s*pin\s*\(\s*"?([^\s")]+)"?\s*\)\s*\{\s*$} $line -> pin]} {
            dict set pins $cell $pin {}
        } elseif {$depth == 3 && $pin ne ""
                && [regexp {^\s*(\w+)\s*:\s*"?([^";]*?)"?\s*;\s*$} $line -> name value]} {
            dict set pins $cell $pin $name $value
        }
        set opened [regexp -all {\{} $line]
        set closed [regexp -all {\}} $line]
        if {$opened > 1 || $closed > 1 || ($opened && $closed)} {
            error "Liberty $path line $number: more than one brace on a line, which this reader does not take"
        }
        set depth [expr {$depth + $opened - $closed}]
        if {$depth < 0} {
            error "Liberty $path line $number: a brace closes that was not opened"
        }
        if {$depth < 3} {
            set pin ""
        }
        if {$depth < 2} {
            set cell ""
        }
    }
    if {$depth != 0} {
        error "Liberty $path ends inside a group"
    }
    if {[dict size $pins] == 0} {
        error "Liberty $path holds no cell"
    }
    return $pins
}

# Cell pins whose related power pin is VDDL, as {cell pin} pairs. Every pin of every
# cell must name its related power pin.
proc block::vddl_pins {liberty} {
    set found {}
    dict for {cell pins} $liberty {
        dict for {pin attributes} $pins {
            if {![dict exists $attributes related_power_pin]} {
                error "Liberty cell $cell pin $pin names no related_power_pin"
            }
            if {[dict get $attributes related_power_pin] eq "VDDL"} {
                lappend found [list $cell $pin]
            }
        }
    }
    return $found
}

# Floorplan

# The core and die on the site and row grid, in database units: the margins are
# rounded up to whole sites and rows. With a utilisation, the sites per row are the
# fewest that hold the netlist's cells at that utilisation.
proc block::grid {settings cell_area} {
    variable site_width
    variable row_height
    set units 1000
    set rows [dict get $settings rows]
    if {[dict exists $settings sites]} {
        set sites [dict get $settings sites]
    } else {
        set row_area [expr {double($rows) * $row_height * $site_width / $units / $units}]
        set sites [expr {int(ceil($cell_area / [dict get $settings utilisation] / $row_area - 1e-9))}]
    }
    lassign [dict get $settings margin] margin_x margin_y
    set left [expr {int(ceil(round($margin_x * $units) / double($site_width) - 1e-9)) * $site_width}]
    set bottom [expr {int(ceil(round($margin_y * $units) / double($row_height) - 1e-9)) * $row_height}]
    set width [expr {$sites * $site_width}]
    set height [expr {$rows * $row_height}]
    return [dict create rows $rows sites $sites \
        core [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]] \
        die [list 0 0 [expr {2 * $left + $width}] [expr {2 * $bottom + $height}]]]
}

proc block::microns {box} {
    lmap value $box {format %.3f [expr {$value / 1000.0}]}
}

proc block::floorplan {grid} {
    variable site
    initialize_floorplan -die_area [microns [dict get $grid die]] \
        -core_area [microns [dict get $grid core]] -site $site
    check_rows $grid
}

# The rows built against those asked, each with the sites asked from the core's left edge
proc block::check_rows {grid} {
    set rows [[ord::get_db_block] getRows]
    lassign [dict get $grid core] left bottom
    set asked [dict get $grid rows]
    set sites [dict get $grid sites]
    if {[llength $rows] != $asked} {
        error "floorplan: [llength $rows] rows built, $asked asked"
    }
    foreach row $rows {
        lassign [$row getOrigin] x y
        if {[$row getSiteCount] != $sites || $x != $left} {
            error "floorplan: row [$row getName] has [$row getSiteCount] sites from\
                [format %.3f [expr {$x / 1000.0}]] um, $sites asked from [format %.3f [expr {$left / 1000.0}]] um"
        }
    }
}

# Repair

# The netlist's instances and every net that reaches a VDDL-related pin are
# dont_touch: repair must neither resize a row cell nor buffer a 1.2 V net with a
# VDDH cell. Returns the VDDL nets.
proc block::protect {vddl_pins} {
    set nets {}
    foreach inst [[ord::get_db_block] getInsts] {
        $inst setDoNotTouch 1
        set master [[$inst getMaster] getName]
        foreach pair $vddl_pins {
            lassign $pair cell pin
            if {$cell eq $master} {
                set net [[$inst findITerm $pin] getNet]
                if {$net ne "NULL"} {
                    $net setDoNotTouch 1
                    lappend nets $net
                }
            }
        }
    }

    # Every ts33 output swings to VDDH, so only a block input may drive a 1.2 V net.
    foreach net [lsort -unique $nets] {
        foreach iterm [$net getITerms] {
            if {[$iterm isOutputSignal]} {
                error "netlist: net [$net getName] reaches a VDDL-related pin but is driven by\
                    [[$iterm getInst] getName]/[[$iterm getMTerm] getName], a VDDH output"
            }
        }
    }
    return [lsort -unique [lmap net $nets {$net getName}]]
}

# Every instance's master, as a dict
proc block::masters {} {
    set masters [dict create]
    foreach inst [[ord::get_db_block] getInsts] {
        dict set masters [$inst getName] [[$inst getMaster] getName]
    }
    return $masters
}

# The netlist's instances are all there and keep their cells
proc block::check_masters {before stage} {
    set after [masters]
    dict for {name master} $before {
        if {![dict exists $after $name]} {
            error "$stage: instance $name of the netlist is gone"
        }
        if {[dict get $after $name] ne $master} {
            error "$stage: instance $name of the netlist is [dict get $after $name], not $master"
        }
    }
}

# The rows of report_check_types -max_slew -max_capacitance -violators, as
# {check pin limit value} lists. A section may be left out when it has no violation,
# so the caller compares the count with OpenSTA's; every line must be a header, a
# rule, a blank or a violation.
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
        } elseif {$section ne "" && [regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\(VIOLATED\)$} $line -> pin limit value slack]
                && [string is double -strict $limit] && [string is double -strict $value]
                && [string is double -strict $slack]} {
            lappend violations [list $section $pin $limit $value]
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

# The violations in the design now, each with its net: {check pin limit value net}
proc block::violations {scratch} {
    report_check_types -max_slew -max_capacitance -violators -digits 4 > $scratch
    set violations [parse_violations [char::read_file $scratch "report of report_check_types"]]
    set counted [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
    if {$counted != [llength $violations]} {
        error "report_check_types lists [llength $violations] violations, OpenSTA counts $counted"
    }
    set block [ord::get_db_block]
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

# Every supply pin of every instance is on a net
proc block::check_supplies {stage} {
    foreach inst [[ord::get_db_block] getInsts] {
        foreach iterm [$inst getITerms] {
            if {[$iterm getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
                error "$stage: supply pin [[$iterm getMTerm] getName] of [$inst getName] is on no net"
            }
        }
    }
}

# Splits net into groups of loads, each fed by a pair of pair_cell placed at the
# group's middle. A group holds loads of at most half the pair cell's max_capacitance,
# which leaves the rest for its wire.
proc block::split_net {net_name liberty count} {
    variable pair_cell
    set block [ord::get_db_block]
    set net [$block findNet $net_name]
    set limit [dict get $liberty $pair_cell Y max_capacitance]
    set input [dict get $liberty $pair_cell A capacitance]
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

# Splits every net over a limit, except the VDDL nets, whose violation fails the
# block. Returns the number of pairs placed.
proc block::repair {liberty vddl_nets scratch} {
    estimate_parasitics -placement
    set count 0
    set done {}
    foreach violation [violations $scratch] {
        set net [lindex $violation 4]
        if {$net in $vddl_nets} {
            error "repair: [describe $violation]; it reaches a VDDL-related pin, so it is dont_touch and not repaired"
        }
        if {$net ni $done} {
            lappend done $net
            set count [split_net $net $liberty $count]
        }
    }
    return $count
}

# No violation left, with parasitics from the placement or the global routes
proc block::check_limits {kind scratch} {
    estimate_parasitics $kind
    set violations [violations $scratch]
    if {[llength $violations] > 0} {
        error "limits after [string range $kind 1 end]: [llength $violations] violations, first [describe [lindex $violations 0]]"
    }
}

# Every filled row is a Metal2 VDDL rail, so a signal on Metal2, the lowest
# vertical layer, cannot cross a row, and the detailed router can spend tens of
# passes mending a short through a rail. Signals route on Metal3 to Metal5.
proc block::route_global {} {
    set_routing_layers -signal Metal3-Metal5
    global_route
}

# Detailed routing, within a number of passes when one is given, and its report checked
proc block::route_detailed {out {passes ""}} {
    set markers [file join $out route_drc.rpt]
    file delete $markers
    set limit [expr {$passes eq "" ? {} : [list -droute_end_iter $passes]}]
    detailed_route -or_seed 1 -verbose 0 -output_drc $markers {*}$limit
    check_route $markers
}

# The detailed router's report holds no violation. The router writes it even when
# it is clean.
proc block::check_route {markers} {
    set text [char::read_file $markers "report of the detailed router"]
    set count [regexp -all -line {^\s*violation type:} $text]
    if {$count > 0} {
        error "routing: $count violations left, listed in $markers"
    }
    if {[string trim $text] ne ""} {
        error "routing: $markers holds no violation but is not empty"
    }
}

# Flow

proc block::run {settings} {
    variable root
    variable tap_distance
    variable kit_liberty
    variable pair_cell
    set out [dict get $settings out]
    file mkdir $out
    set scratch [file join $out limits.rpt]
    set views [dict get $settings views]

    # views
    set_thread_count 1
    read_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    read_lef [file join $root lef ts33_site.lef]
    set lefs [lsearch -all -inline -not [lsort [glob -nocomplain -directory [file join $views lef] ts33_*.lef]] *ts33_site.lef]
    if {[llength $lefs] == 0} {
        error "no cell LEF in [file join $views lef]"
    }
    foreach lef $lefs {
        read_lef $lef
    }
    set corner [char::limit_corner [char::corners [file join $root signoff ts33.limits.toml]]]
    set liberty_path [file join $views lib ts33_$corner.lib]
    set liberty [liberty_pins $liberty_path]
    read_liberty $liberty_path
    # the 1.2 V domain's cells, for the SDC's driving cells only
    read_liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $kit_liberty]
    read_verilog [dict get $settings netlist]
    link_design [dict get $settings top]
    set_dont_use [get_lib_cells sg13g2_*]
    read_sdc [dict get $settings sdc]
    set netlist [masters]
    if {[dict size $netlist] == 0} {
        error "netlist [dict get $settings netlist]: module [dict get $settings top] has no instance"
    }
    set cell_area 0.0
    dict for {name master} $netlist {
        set cell_area [expr {$cell_area + [[[ord::get_db] findMaster $master] getWidth]
            * [[[ord::get_db] findMaster $master] getHeight] / 1e6}]
    }

    # floorplan
    set grid [grid $settings $cell_area]
    lassign [dict get $settings margin] margin_x margin_y
    lassign [dict get $grid core] left bottom
    if {round($margin_x * 1000) != $left || round($margin_y * 1000) != $bottom} {
        puts [format "block: margins of %.3f by %.3f um asked, %.3f by %.3f um on the site and row grid" \
            $margin_x $margin_y [expr {$left / 1000.0}] [expr {$bottom / 1000.0}]]
    }
    floorplan $grid
    make_tracks

    # end caps, taps and supplies
    tapcell -distance $tap_distance -tapcell_master ts33_tap -endcap_master ts33_tap
    supplies
    check_vddl_stripes
    # after global_connect, which skips dont_touch instances
    set vddl_nets [protect [vddl_pins $liberty]]

    # placement and repair
    place_pins -hor_layers Metal3 -ver_layers Metal4
    global_placement -density [dict get $settings density]
    set_wire_rc -signal -layers {Metal2 Metal3}
    set pairs [repair $liberty $vddl_nets $scratch]
    detailed_placement
    check_limits -placement $scratch
    check_masters $netlist repair
    filler_placement {ts33_fill_8 ts33_fill_4 ts33_fill_2 ts33_fill_1}
    check_placement -verbose

    # The pairs and the fill come after the first global_connect. The netlist's
    # instances, connected then and dont_touch since, are skipped with ODB-0383.
    suppress_message ODB 383
    global_connect
    unsuppress_message ODB 383
    check_supplies fill

    # routing
    route_global
    check_limits -global_routing $scratch
    route_detailed $out
    check_masters $netlist routing
    check_supplies routing

    set core [expr {([lindex [dict get $grid core] 2] - $left) * ([lindex [dict get $grid core] 3] - $bottom) / 1e6}]
    puts [format "block: %d rows of %d sites, %d netlist instances at %.1f%% of the core" \
        [dict get $grid rows] [dict get $grid sites] [dict size $netlist] [expr {100 * $cell_area / $core}]]
    puts "block: $pairs ts33_inv_2 pairs from repair, [llength $vddl_nets] nets to VDDL-related pins left as drawn"
    set top [dict get $settings top]
    write_def [file join $out $top.def]
    write_db [file join $out $top.odb]
    write_verilog [file join $out $top.v]
}

# The tests source this file to call the procedures one by one.
if {![info exists block::sourced]} {
    if {![info exists env(CONFIG)]} {
        puts stderr "usage: CONFIG=SETTINGS openroad -exit -no_init block/flow.tcl (see doc/block.rst)"
        exit 1
    }
    if {[catch {block::run [block::settings $env(CONFIG)]} message]} {
        # OpenROAD's own errors carry only their code, and their text is in the log above
        if {[regexp {^[A-Z]+-\d+$} $message]} {
            set message "stopped by OpenROAD's $message, whose \[ERROR\] line is above"
        }
        puts stderr "block: $message"
        exit 1
    }
}
