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
    # the share of the free sites between taps that the flow suggests cells fill
    variable room_for_placers 0.9
    variable settings_keys {netlist top sdc rows sites utilisation margin density views domains out}
    # files the flow writes into out besides TOP.def, TOP.odb and TOP.v
    variable output_files {route_drc.rpt limits.rpt constraints.sdc routed.spef}
}
source [file join $block::root block supplies.tcl]
source [file join $block::root block repair.tcl]
source [file join $block::root block netlist.tcl]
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
    # 'netlist = x.v' has an even count of words over a few lines, and would be
    # taken for a setting named twice
    foreach word $text {
        if {$word in {= :} || [regexp {^\w+[=:]$} $word]} {
            error "settings $path are not a Tcl dict of names and values: write 'netlist x.v', not 'netlist = x.v'"
        }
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
        set file [file normalize [file join $folder [dict get $settings $key]]]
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
    if {[dict exists $settings domains]} {
        set domains [dict get $settings domains]
        if {[catch {dict size $domains}] || [llength $domains] % 2 != 0} {
            error "settings $path: domains is '$domains', not pairs of a port pattern and VDDL or VDDH"
        }
        dict for {pattern domain} $domains {
            if {$domain ni {VDDL VDDH}} {
                error "settings $path: domains gives port '$pattern' the domain '$domain', not VDDL or VDDH"
            }
        }
    } else {
        dict set settings domains {}
    }
    set density [dict get $settings density]
    if {$density ne "uniform" && (![string is double -strict $density] || $density <= 0 || $density > 1)} {
        error "settings $path: density is '$density', not uniform or a fraction above 0 and at most 1"
    }

    # outputs apart from inputs, because the flow deletes its outputs before it runs
    dict set settings out [file normalize [dict get $settings out]]
    set inputs [list [file normalize $path] [dict get $settings netlist] [dict get $settings sdc]]
    foreach output [outputs $settings] {
        if {$output in $inputs} {
            error "settings $path: out [dict get $settings out] would write $output, which is an input of the flow"
        }
    }
    return $settings
}

# Every file the flow writes
proc block::outputs {settings} {
    variable output_files
    set out [dict get $settings out]
    set top [dict get $settings top]
    concat [lmap suffix {def odb v def.unchecked odb.unchecked v.unchecked} {file join $out $top.$suffix}] \
        [lmap name $output_files {file join $out $name}]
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

# End caps at both ends of every row and taps inside it
proc block::taps {} {
    variable tap_distance
    tapcell -distance $tap_distance -tapcell_master ts33_tap -endcap_master ts33_tap
}

# Free sites of each row between its taps and end caps, as a list of lengths in sites
proc block::segments {} {
    variable site_width
    set block [ord::get_db_block]
    set taken [dict create]
    foreach inst [$block getInsts] {
        if {[[$inst getMaster] getName] eq "ts33_tap"} {
            set box [$inst getBBox]
            dict lappend taken [$box yMin] [list [$box xMin] [$box xMax]]
        }
    }
    set segments {}
    foreach row [$block getRows] {
        lassign [$row getOrigin] x y
        set right [expr {$x + [$row getSiteCount] * $site_width}]
        set taps [expr {[dict exists $taken $y] ? [lsort -integer -index 0 [dict get $taken $y]] : {}}]
        foreach tap [concat $taps [list [list $right $right]]] {
            lassign $tap tap_left tap_right
            if {$tap_left > $x} {
                lappend segments [expr {($tap_left - $x) / $site_width}]
            }
            set x [expr {max($x, $tap_right)}]
        }
    }
    return $segments
}

# Whether cells of the given widths fit into the segments, by first-fit decreasing.
# A packing found shows that they fit; one not found is taken to mean that they do not.
proc block::packs {widths segments} {
    foreach width [lsort -integer -decreasing $widths] {
        set placed 0
        for {set index 0} {$index < [llength $segments]} {incr index} {
            if {[lindex $segments $index] >= $width} {
                lset segments $index [expr {[lindex $segments $index] - $width}]
                set placed 1
                break
            }
        }
        if {!$placed} {
            return 0
        }
    }
    return 1
}

# Widths of the netlist's cells in sites
proc block::cell_widths {} {
    variable site_width
    lmap inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] eq "ts33_tap"} {
            continue
        }
        expr {[[$inst getMaster] getWidth] / $site_width}
    }
}

# The rows with their taps must hold the netlist's cells. When they do not, the
# flow tries wider cores, up to twice the sites asked and 200 more, and names the
# fewest sites, or the largest utilisation, at which the cells pack and fill at most
# room_for_placers of the free sites. OpenROAD's placers failed on the lanes blocks
# at 94% to 96% of the free sites in one and two rows, where the cells still packed.
proc block::check_capacity {settings grid cell_area} {
    variable site_width
    variable row_height
    variable room_for_placers
    set widths [cell_widths]
    set segments [segments]
    if {[packs $widths $segments]} {
        return
    }
    set sites [dict get $grid sites]
    set rows [dict get $grid rows]
    set needed [tcl::mathop::+ {*}$widths]
    set free [tcl::mathop::+ {*}$segments]
    set fits ""
    for {set trial [expr {$sites + 1}]} {$trial <= 2 * $sites + 200} {incr trial} {
        lassign [trial $settings $trial $cell_area $widths] packed trial_free
        if {$packed && $needed <= $room_for_placers * $trial_free} {
            set fits $trial
            break
        }
    }
    set what "[plural $rows row] of $sites sites, which leave $free sites between the taps and end caps,\
        where the netlist's cells need $needed"
    if {$fits eq ""} {
        error "settings: $what, and no core up to [expr {2 * $sites + 200}] sites wide holds them"
    }
    set room "with [format %.0f [expr {100 * (1 - $room_for_placers)}]]% of the free sites left to the placers"
    if {[dict exists $settings sites]} {
        error "settings: sites is $sites: $what; $fits sites fit, $room"
    }
    set row_area [expr {double($rows) * $row_height * $site_width / 1e6}]
    set largest [largest_utilisation $cell_area $row_area $fits]
    error "settings: utilisation [dict get $settings utilisation] gives $what;\
        a utilisation of at most $largest ($fits sites) fits, $room"
}

# A placement step, whose failure is told with the share of the free sites that
# the cells fill, since it mostly comes of a block packed too tight
proc block::place {share args} {
    if {[catch {caught $args} message]} {
        error "placement: [lindex $args 0] failed ($message) with the netlist's cells on $share of\
            the sites between taps; lower utilisation or give more sites"
    }
}

proc block::plural {count noun} {
    return "$count $noun[expr {$count == 1 ? {} : {s}}]"
}

# Whether a core of the given sites holds the cells, and its free sites, from a
# floorplan and taps made for the trial, whose messages are kept out of the log
proc block::trial {settings sites cell_area widths} {
    set trial [grid [dict merge [dict remove $settings utilisation] [list sites $sites]] $cell_area]
    foreach inst [[ord::get_db_block] getInsts] {
        if {[[$inst getMaster] getName] eq "ts33_tap"} {
            odb::dbInst_destroy $inst
        }
    }
    foreach command [list [list block::floorplan $trial] block::taps] {
        if {[catch {tee -quiet -variable discarded $command} message]} {
            puts $discarded
            error $message
        }
    }
    set segments [segments]
    list [packs $widths $segments] [tcl::mathop::+ {*}$segments]
}

# The largest utilisation, to three decimals, whose sites per row are exactly fits
proc block::largest_utilisation {cell_area row_area fits} {
    set value [expr {floor($cell_area / $row_area / ($fits - 1) * 1000) / 1000.0}]
    while {$value > 0 && int(ceil($cell_area / $value / $row_area - 1e-9)) < $fits} {
        set value [expr {$value - 0.001}]
    }
    format %.3f $value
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
    variable kit_liberty
    set out [dict get $settings out]
    foreach output [outputs $settings] {
        file delete $output
    }
    file mkdir $out
    set scratch [file join $out limits.rpt]
    set views [dict get $settings views]

    # views
    set_thread_count 1
    read_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set lef [file join $views lef ts33.lef]
    if {![file isfile $lef]} {
        error "no library LEF $lef"
    }
    read_lef $lef
    set corner [char::limit_corner [char::corners [file join $root signoff ts33.limits.toml]]]
    set liberty_path [file join $views lib ts33_$corner.lib]
    set liberty [liberty_pins $liberty_path]
    read_liberty $liberty_path
    # the 1.2 V domain's cells, for the SDC's driving cells only
    read_liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $kit_liberty]

    # netlist and constraints
    link [dict get $settings netlist] [dict get $settings top]
    set_dont_use [get_lib_cells sg13g2_*]
    read_constraints [dict get $settings sdc]
    set netlist [masters]
    if {[dict size $netlist] == 0} {
        error "netlist [dict get $settings netlist]: module [dict get $settings top] has no instance"
    }
    check_connections $liberty
    set declared [declared_domains [dict get $settings domains]]
    set driving [driving_cells [file join $out constraints.sdc]]
    set inputs [check_domains $liberty $declared $driving]
    check_constants
    default_drivers $inputs $driving
    set cell_area 0.0
    dict for {name master} $netlist {
        set cell_area [expr {$cell_area + [[[ord::get_db] findMaster $master] getWidth]
            * [[[ord::get_db] findMaster $master] getHeight] / 1e6}]
    }

    # floorplan, end caps and taps
    set grid [grid $settings $cell_area]
    lassign [dict get $settings margin] margin_x margin_y
    lassign [dict get $grid core] left bottom
    if {round($margin_x * 1000) != $left || round($margin_y * 1000) != $bottom} {
        puts [format "block: margins of %.3f by %.3f um asked, %.3f by %.3f um on the site and row grid" \
            $margin_x $margin_y [expr {$left / 1000.0}] [expr {$bottom / 1000.0}]]
    }
    floorplan $grid
    taps
    check_capacity $settings $grid $cell_area
    make_tracks

    # supplies
    supplies
    check_vddl_stripes
    # after global_connect, which skips dont_touch instances
    set vddl_nets [protect [vddl_pins $liberty]]

    # placement and repair
    place_pins -hor_layers Metal3 -ver_layers Metal4
    set share [format %.1f%% [expr {100.0 * [tcl::mathop::+ {*}[cell_widths]] / [tcl::mathop::+ {*}[segments]]}]]
    place $share global_placement -density [dict get $settings density]
    set_wire_rc -signal -layers {Metal2 Metal3}
    set pairs [repair $liberty $vddl_nets $scratch]
    check_domains $liberty $declared $driving
    place $share detailed_placement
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

    # OpenRCX rewrites every wire it extracts and drops the detailed router's
    # min-area patches, so the block is written before extraction, under names
    # that it takes only once the routed check has passed.
    set top [dict get $settings top]
    write_def [file join $out $top.def.unchecked]
    write_db [file join $out $top.odb.unchecked]
    write_verilog [file join $out $top.v.unchecked]
    check_routed_limits $scratch
    foreach suffix {def odb v} {
        file rename [file join $out $top.$suffix.unchecked] [file join $out $top.$suffix]
    }

    set core [expr {([lindex [dict get $grid core] 2] - $left) * ([lindex [dict get $grid core] 3] - $bottom) / 1e6}]
    puts [format "block: %s of %d sites, %d netlist instances at %.1f%% of the core" \
        [plural [dict get $grid rows] row] [dict get $grid sites] [dict size $netlist] [expr {100 * $cell_area / $core}]]
    puts "block: $pairs ts33_inv_2 pairs from repair, [llength $vddl_nets] nets to VDDL-related pins left as drawn"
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
