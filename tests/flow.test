# The block flow: its settings, the core on the site and row grid, the rows built, the
# Liberty pins it protects, the repair and its checks, and whole runs on blocks of our own
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set flow [file join $root block flow.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test flow]
set slow [file join $root lib ts33_slow_1p08V_3p0V_125C.lib]
file delete -force $scratch
file mkdir $scratch
namespace eval block {variable sourced 1}
source $flow
source [file join $root tests openroad.tcl]

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A settings file in scratch beside copies of a netlist and an SDC, so that paths resolve
file copy -force [file join $cases block_lanes.v] [file join $cases block_lanes.sdc] $scratch
proc settings_case {name text} {
    block::settings [scratch_file $name.cfg "netlist block_lanes.v\ntop block_lanes\nsdc block_lanes.sdc\nout build/x\n$text"]
}

# settings

test settings-project {the project's settings give its block and paths from their own folder} -body {
    set settings [block::settings [file join $root block ts33_block.cfg]]
    list [dict get $settings rows] [dict get $settings sites] [dict get $settings margin] \
        [dict get $settings density] [file tail [dict get $settings netlist]] \
        [expr {[dict get $settings sdc] eq [file join $root block ts33_block.sdc]}] \
        [expr {[dict get $settings views] eq [file join $root build]}]
} -result {7 120 {6.72 7.56} uniform ts33_block.v 1 1}

test settings-absent {settings that are not there are an error} -body {
    block::settings [file join $scratch absent.cfg]
} -returnCodes error -match glob -result {no settings at */absent.cfg}

test settings-not-dict {settings that are not a Tcl dict are an error} -body {
    settings_case open "rows \{7\n"
} -returnCodes error -match glob -result {settings */open.cfg are not a Tcl dict of names and values}

test settings-odd {a name without a value is an error} -body {
    settings_case odd "rows 7 sites"
} -returnCodes error -match glob -result {settings */odd.cfg are not a Tcl dict of names and values}

test settings-twice {a setting given twice is an error} -body {
    settings_case twice "rows 7\nsites 60\nrows 6"
} -returnCodes error -match glob -result {settings */twice.cfg name a setting twice}

test settings-equals {settings written as name = value are not taken for a setting named twice} -body {
    block::settings [scratch_file equals.cfg "netlist = block_lanes.v\ntop = block_lanes\nsdc = block_lanes.sdc\nrows = 2\nsites = 60\nout = build/x\n"]
} -returnCodes error -match glob -result {settings */equals.cfg are not a Tcl dict of names and values: write 'netlist x.v', not 'netlist = x.v'}

test settings-equals-joined {a name with = joined to it is refused the same way} -body {
    settings_case joined "rows= 2\nsites 60"
} -returnCodes error -match glob -result {settings */joined.cfg are not a Tcl dict of names and values: write *}

test settings-equals-alone {a single line name = value is refused the same way} -body {
    block::settings [scratch_file equals_alone.cfg "netlist = x.v\n"]
} -returnCodes error -match glob -result {settings */equals_alone.cfg are not a Tcl dict of names and values*}

test settings-domains {domains are taken as port patterns with their domain} -body {
    dict get [settings_case domains "rows 2\nsites 60\ndomains {in* VDDL iso VDDH}"] domains
} -result {in* VDDL iso VDDH}

test settings-domains-default {without domains no port is declared} -body {
    dict get [settings_case no_domains "rows 2\nsites 60"] domains
} -result {}

test settings-domains-unknown {a domain other than VDDL or VDDH is an error} -body {
    settings_case domains_bad "rows 2\nsites 60\ndomains {in* VDD}"
} -returnCodes error -match glob -result {settings *: domains gives port 'in*' the domain 'VDD', not VDDL or VDDH}

test settings-domains-odd {domains without a domain for each pattern is an error} -body {
    settings_case domains_odd "rows 2\nsites 60\ndomains {in* VDDL iso}"
} -returnCodes error -match glob -result {settings *: domains is 'in\* VDDL iso', not pairs of a port pattern and VDDL or VDDH}

test settings-out-netlist {an out that would write the routed Verilog over the netlist is an error} -body {
    file mkdir [file join $scratch own]
    file copy -force [file join $cases block_lanes.v] [file join $cases block_lanes.sdc] [file join $scratch own]
    set path [scratch_file own/own.cfg "netlist block_lanes.v\ntop block_lanes\nsdc block_lanes.sdc\nrows 6\nsites 146\nout [file join $scratch own]\n"]
    block::settings $path
} -returnCodes error -match glob -result {settings */own/own.cfg: out */own would write */own/block_lanes.v, which is an input of the flow}

test settings-out-sdc {an out that would write over the SDC is an error} -body {
    file mkdir [file join $scratch sdc_out]
    file copy -force [file join $cases block_lanes.sdc] [file join $scratch sdc_out constraints.sdc]
    set path [scratch_file sdc_out/sdc_out.cfg "netlist [file join $cases block_lanes.v]\ntop block_lanes\nsdc constraints.sdc\nrows 6\nsites 146\nout [file join $scratch sdc_out]\n"]
    block::settings $path
} -returnCodes error -match glob -result {settings */sdc_out.cfg: out */sdc_out would write */sdc_out/constraints.sdc, which is an input of the flow}

test settings-unknown {an unknown setting is an error naming it} -body {
    settings_case unknown "rows 7\nsites 60\ncolour red"
} -returnCodes error -match glob -result {settings */unknown.cfg: unknown setting colour (known: *)}

test settings-no-rows {settings without rows are an error} -body {
    settings_case no_rows "sites 60"
} -returnCodes error -match glob -result {settings */no_rows.cfg: no rows}

test settings-netlist-absent {a netlist that is not there is an error} -body {
    block::settings [scratch_file netlist_absent.cfg "netlist absent.v\ntop x\nsdc block_lanes.sdc\nrows 2\nsites 60\nout build/x"]
} -returnCodes error -match glob -result {settings */netlist_absent.cfg: netlist */absent.v does not exist}

test settings-rows-zero {rows of 0 are an error} -body {
    settings_case rows_zero "rows 0\nsites 60"
} -returnCodes error -match glob -result {settings *: rows is '0', not a whole number above 0}

test settings-rows-word {rows that are not a number are an error} -body {
    settings_case rows_word "rows seven\nsites 60"
} -returnCodes error -match glob -result {settings *: rows is 'seven', not a whole number above 0}

test settings-sites-zero {sites of 0 are an error} -body {
    settings_case sites_zero "rows 2\nsites 0"
} -returnCodes error -match glob -result {settings *: sites is '0', not a whole number above 0}

test settings-both {sites and utilisation together are an error} -body {
    settings_case both "rows 2\nsites 60\nutilisation 0.5"
} -returnCodes error -match glob -result {settings *: give either sites or utilisation, not both}

test settings-neither {neither sites nor utilisation is an error} -body {
    settings_case neither "rows 2"
} -returnCodes error -match glob -result {settings *: give either sites or utilisation, not neither}

test settings-utilisation-one {a utilisation of 1 is an error} -body {
    settings_case full "rows 2\nutilisation 1.0"
} -returnCodes error -match glob -result {settings *: utilisation is '1.0', not a fraction between 0 and 1}

test settings-utilisation-below-one {a utilisation just below 1 is taken} -body {
    dict get [settings_case nearly_full "rows 2\nutilisation 0.999"] utilisation
} -result 0.999

test settings-utilisation-zero {a utilisation of 0 is an error} -body {
    settings_case empty "rows 2\nutilisation 0"
} -returnCodes error -match glob -result {settings *: utilisation is '0', not a fraction between 0 and 1}

test settings-margin-one {one margin is taken for both sides} -body {
    dict get [settings_case margin_one "rows 2\nsites 60\nmargin 5.0"] margin
} -result {5.0 5.0}

test settings-margin-three {three margins are an error} -body {
    settings_case margin_three "rows 2\nsites 60\nmargin {1 2 3}"
} -returnCodes error -match glob -result {settings *: margin is '1 2 3', not one or two lengths in um}

test settings-margin-negative {a negative margin is an error} -body {
    settings_case margin_negative "rows 2\nsites 60\nmargin {1 -0.48}"
} -returnCodes error -match glob -result {settings *: margin is '1 -0.48', not one or two lengths in um}

test settings-density-above-one {a density above 1 is an error} -body {
    settings_case density_high "rows 2\nsites 60\ndensity 1.01"
} -returnCodes error -match glob -result {settings *: density is '1.01', not uniform or a fraction above 0 and at most 1}

test settings-density-one {a density of 1 is taken} -body {
    dict get [settings_case density_one "rows 2\nsites 60\ndensity 1"] density
} -result 1

# the core on the grid

test grid-project {the project's block keeps its core and die} -body {
    set grid [block::grid [block::settings [file join $root block ts33_block.cfg]] 0.0]
    list [dict get $grid core] [dict get $grid die]
} -result {{6720 7560 64320 60480} {0 0 71040 68040}}

test grid-margins-off {margins of 5.0 um go up to a whole site and a whole row} -body {
    set grid [block::grid [settings_case off_grid "rows 6\nsites 146\nmargin 5.0"] 0.0]
    list [dict get $grid rows] [dict get $grid sites] [dict get $grid core] [dict get $grid die]
} -result {6 146 {5280 7560 75360 52920} {0 0 80640 60480}}

test grid-margins-on {margins of exactly one site and one row stay} -body {
    dict get [block::grid [settings_case on_grid "rows 1\nsites 10\nmargin {0.48 7.56}"] 0.0] core
} -result {480 7560 5280 15120}

test grid-margins-past {margins just past one site and one row go up to two} -body {
    dict get [block::grid [settings_case past_grid "rows 1\nsites 10\nmargin {0.481 7.561}"] 0.0] core
} -result {960 15120 5760 22680}

# two rows of 10 sites hold 72.576 um2, half of it 36.288 um2
test grid-utilisation-exact {cells that fill the rows at the utilisation exactly take those sites} -body {
    dict get [block::grid [settings_case exact "rows 2\nutilisation 0.5"] 36.288] sites
} -result 10

test grid-utilisation-over {cells just past that take one site more} -body {
    dict get [block::grid [settings_case over "rows 2\nutilisation 0.5"] 36.30] sites
} -result 11

# Liberty pins

test liberty-vddl {the pins related to VDDL in the slow Liberty are the shifters' and the isolation cell's data inputs} -body {
    block::vddl_pins [block::liberty_pins $slow]
} -result {{ts33_lsup_cc_1 A} {ts33_lsup_se_1 A} {ts33_isolo_1 A}}

test liberty-figures {pin capacitance and max_capacitance come from their pins} -body {
    set pins [block::liberty_pins $slow]
    list [dict get $pins ts33_inv_2 A capacitance] [dict get $pins ts33_inv_2 Y max_capacitance] \
        [dict get $pins ts33_isolo_1 ISO related_power_pin]
} -result {0.0106178 0.3568 VDDH}

test liberty-absent {a Liberty that is not there is an error} -body {
    block::liberty_pins [file join $scratch absent.lib]
} -returnCodes error -match glob -result {no Liberty at */absent.lib}

test liberty-truncated {a Liberty cut off inside a cell is an error} -body {
    set text [read_file $slow]
    block::liberty_pins [scratch_file truncated.lib [string range $text 0 [string first "cell (ts33_lsup_se_1)" $text]]]
} -returnCodes error -match glob -result {Liberty */truncated.lib ends inside a group}

test liberty-extra-brace {a brace that closes nothing is an error naming its line} -body {
    block::liberty_pins [scratch_file extra.lib "library (x) \{\n  cell (a) \{\n  \}\n\}\n\}\n"]
} -returnCodes error -match glob -result {Liberty */extra.lib line 5: a brace closes that was not opened}

test liberty-one-line-group {a group opened and closed on one line is an error} -body {
    block::liberty_pins [scratch_file one_line.lib "library (x) \{\n  cell (a) \{\n    pin (A) \{ direction : input; \}\n  \}\n\}\n"]
} -returnCodes error -match glob -result {Liberty */one_line.lib line 3: more than one brace on a line, *}

test liberty-no-cell {a Liberty without cells is an error} -body {
    block::liberty_pins [scratch_file no_cell.lib "library (x) \{\n  time_unit : \"1ns\";\n\}\n"]
} -returnCodes error -match glob -result {Liberty */no_cell.lib holds no cell}

test liberty-unrelated {a pin that names no related power pin is an error naming it} -body {
    block::vddl_pins [block::liberty_pins [scratch_file unrelated.lib \
        "library (x) \{\n  cell (a) \{\n    pin (A) \{\n      direction : input;\n    \}\n  \}\n\}\n"]]
} -returnCodes error -result {Liberty cell a pin A names no related_power_pin}

# report_check_types

set report {max slew

Pin                                      Limit      Slew     Slack
------------------------------------------------------------------
s1/ISO                                  1.5000    2.5088   -1.0088 (VIOLATED)
iso                                     1.5000    2.5171   -1.0171 (VIOLATED)

max capacitance

Pin                                      Limit       Cap     Slack
------------------------------------------------------------------
iso                                     0.1777    0.3157   -0.1380 (VIOLATED)

}

test parse-both {violations of both sections are read in order} -body {
    block::parse_violations $report
} -result {{slew s1/ISO 1.5000 2.5088} {slew iso 1.5000 2.5171} {capacitance iso 0.1777 0.3157}}

test parse-none {an empty report holds no violation} -body {
    block::parse_violations ""
} -result {}

test parse-garbled {a violation whose figure is not a number is an error} -body {
    block::parse_violations [string map {2.5088 2.5O88} $report]
} -returnCodes error -result {report_check_types line 5 cannot be read: 's1/ISO                                  1.5000    2.5O88   -1.0088 (VIOLATED)'}

test parse-unknown-line {a line of another form is an error} -body {
    block::parse_violations "Warning: no parasitics\n$report"
} -returnCodes error -result {report_check_types line 1 cannot be read: 'Warning: no parasitics'}

test parse-before-section {a violation before any section is an error} -body {
    block::parse_violations "iso 1.5 2.5 -1.0 (VIOLATED)\n"
} -returnCodes error -result {report_check_types line 1 cannot be read: 'iso 1.5 2.5 -1.0 (VIOLATED)'}

test parse-two-sections {a section given twice is an error} -body {
    block::parse_violations "$report\nmax slew\n"
} -returnCodes error -result {report_check_types holds more than one max slew section}

# the router's report

test route-clean {an empty report of the router passes} -body {
    block::check_route [scratch_file route_clean.rpt ""]
} -result {}

test route-violation {a report with a violation fails with the count} -body {
    block::check_route [scratch_file route_short.rpt "violation type: Short\n\tsrcs: net:a net:VDDL\n\tbbox = ( 10.0, 11.0 ) - ( 10.2, 11.4 ) on Layer Metal2\n"]
} -returnCodes error -match glob -result {routing: 1 violations left, listed in */route_short.rpt}

test route-garbled {a report that is neither empty nor a list of violations fails} -body {
    block::check_route [scratch_file route_garbled.rpt "no markers\n"]
} -returnCodes error -match glob -result {routing: */route_garbled.rpt holds no violation but is not empty}

test route-absent {a missing report fails} -body {
    block::check_route [file join $scratch absent.rpt]
} -returnCodes error -match glob -result {no report of the detailed router at */absent.rpt}

# OpenROAD

# The old flow's floorplan: core 70.0 um wide, margins of 5.0 um, six rows
test rows-snapped {a core off the grid snaps to five rows, and the rows check fails it} -body {
    in_openroad rows_snapped $cases/block_lanes.v block_lanes $cases/block_lanes.sdc {
        initialize_floorplan -die_area {0 0 80.0 55.36} -core_area {5.0 5.0 75.0 50.36} -site ts33_site
        block::check_rows [dict create rows 6 sites 146 core {5280 7560 75360 52920}]
    }
} -returnCodes error -result {floorplan: 5 rows built, 6 asked}

test rows-short {a row with fewer sites than asked fails the rows check} -body {
    in_openroad rows_short $cases/block_lanes.v block_lanes $cases/block_lanes.sdc {
        initialize_floorplan -die_area {0 0 80.64 60.48} -core_area {5.28 7.56 74.88 52.92} -site ts33_site
        block::check_rows [dict create rows 6 sites 146 core {5280 7560 75360 52920}]
    }
} -returnCodes error -result {floorplan: row ROW_0 has 145 sites from 5.280 um, 146 asked from 5.280 um}

test rows-grid {the same block on the grid gets the six rows of 146 sites asked} -body {
    in_openroad rows_grid $cases/block_lanes.v block_lanes $cases/block_lanes.sdc {
        block::floorplan [dict create rows 6 sites 146 core {5280 7560 75360 52920} die {0 0 80640 60480}]
        lmap row [[ord::get_db_block] getRows] {$row getSiteCount}
    }
} -result {146 146 146 146 146 146}

test masters-swapped {an instance of the netlist that changed its cell fails the check} -body {
    in_openroad masters_swapped $root/block/ts33_block.v ts33_block $root/block/ts33_block.sdc {
        set netlist [block::masters]
        [[ord::get_db_block] findInst drive_3] swapMaster [[ord::get_db] findMaster ts33_inv_1]
        block::check_masters $netlist repair
    }
} -returnCodes error -result {repair: instance drive_3 of the netlist is ts33_inv_1, not ts33_inv_2}

test masters-gone {an instance of the netlist that is gone fails the check} -body {
    in_openroad masters_gone $root/block/ts33_block.v ts33_block $root/block/ts33_block.sdc {
        set netlist [block::masters]
        odb::dbInst_destroy [[ord::get_db_block] findInst invert_5]
        block::check_masters $netlist routing
    }
} -returnCodes error -result {routing: instance invert_5 of the netlist is gone}

test masters-kept {a netlist whose instances keep their cells passes the check} -body {
    in_openroad masters_kept $root/block/ts33_block.v ts33_block $root/block/ts33_block.sdc {
        block::check_masters [block::masters] repair
    }
} -result {}

test supplies-unconnected {an instance whose supply pins are on no net fails the check, naming it} -body {
    in_openroad supplies_unconnected $root/block/ts33_block.v ts33_block $root/block/ts33_block.sdc {
        odb::dbInst_create [ord::get_db_block] [[ord::get_db] findMaster ts33_inv_2] spare
        block::check_supplies repair
    }
} -returnCodes error -result {repair: supply pin VDDH of drive_0 is on no net}

test protect {the netlist's instances and the nets to VDDL-related pins are dont_touch, and iso is not} -body {
    in_openroad protect $cases/block_bus.v block_bus $cases/block_bus.sdc {
        set nets [block::protect [block::vddl_pins [block::liberty_pins $::slow]]]
        set block [ord::get_db_block]
        list [llength $nets] [lindex [lsort -dictionary $nets] 0] \
            [[$block findNet {in[7]}] isDoNotTouch] [[$block findNet iso] isDoNotTouch] \
            [[$block findNet {shifted[7]}] isDoNotTouch] \
            [llength [lsearch -all -exact [lmap inst [$block getInsts] {$inst isDoNotTouch}] 1]]
    }
} -result {32 {in[0]} 1 0 0 96}

# route_lanes.def is a placement of the old flow where the detailed router kept a
# Metal2 short on a VDDL rail for about 30 passes; eight must do now
test route-rail {the placement that kept a short on a VDDL rail routes clean within eight passes} -body {
    set script [scratch_file route_rail.tcl [join [list \
        [list namespace eval block {variable sourced 1}] [list source $flow] \
        [list read_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]] \
        [list read_lef [file join $root build lef ts33.lef]] \
        [list read_def [file join $cases route_lanes.def]] \
        [list set where [file join $scratch route_rail]] {set_thread_count 1} {block::route_global} \
        {puts "outcome [list [catch {block::route_detailed $where 8} message] $message]"}] \n]]
    file mkdir [file join $scratch route_rail]
    catch {exec openroad -exit -no_init -no_splash $script 2>@1} log
    lsearch -inline -all -regexp [split $log \n] {^outcome }
} -result {{outcome 0 {}}}

# whole runs

set bus [run_flow $cases/block_bus.cfg]
set bus_out [file join $root build test flow bus]

test flow-bus {32 lanes with iso on every clamp: iso is split into ts33_inv_2 pairs and the block routes} -body {
    set bus
} -result {0 {{block: 8 rows of 288 sites, 96 netlist instances at 50.0% of the core} {block: 2 ts33_inv_2 pairs from repair, 32 nets to VDDL-related pins left as drawn}}}

# Hand calculation of the figures printed above, from the LEF sizes: iso drives 32 ISO
# pins of 9.31017 fF; a group holds at most half of ts33_inv_2's 0.3568 pF, 0.1784 pF,
# which is 19 pins (0.1769 pF) and not 20 (0.1862 pF), so 19 and 13
proc lef_area {cell} {
    set lef [file join $::root build lef ts33.lef]
    set text [read_file $lef]
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0 || ![regexp -start $start {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "no MACRO $cell with a SIZE in $lef"
    }
    expr {$width * $height}
}
test flow-bus-utilisation {the utilisation printed is the hand calculation's} -body {
    set cells [expr {32 * ([lef_area ts33_isolo_1] + [lef_area ts33_inv_1] + [lef_area ts33_inv_2])}]
    format %.1f [expr {100 * $cells / (288 * 0.48 * 8 * 7.56)}]
} -result 50.0

test flow-bus-groups {the two pairs feed 19 and 13 ISO pins, and iso feeds the two pairs} -body {
    set netlist [read_file [file join $bus_out block_bus.v]]
    set counts [lmap net {repair_1 repair_2} {llength [regexp -all -inline "\\.ISO\\($net\\)" $netlist]}]
    list [lsort -integer $counts] [llength [regexp -all -inline {\.ISO\(iso\)} $netlist]] \
        [llength [regexp -all -inline {\.A\(iso\)} $netlist]]
} -result {{13 19} 0 2}

# DEF writes ( * PIN ) for a supply net only when every instance's pin PIN is on it
test flow-bus-supplies {every instance, pairs and fill too, has its supply pins on VDDH, VDDL and VSS} -body {
    set def [read_file [file join $bus_out block_bus.def]]
    lmap net {VDDH VDDL VSS} {regexp "\n    - $net \\( PIN $net \\) \\( \\* $net \\) \\+ USE" $def}
} -result {1 1 1}

# OpenRCX rewrites the wires it extracts and drops the detailed router's min-area patches
# (RECT in a DEF route), which the kit's DRC then flags as M2.d and M3.d, so the flow writes
# the block before its routed check. The database is read again here, written, extracted and
# written once more.
proc patches {def} {
    regexp {\nNETS .*\nEND NETS} [read_file $def] nets
    regexp -all {RECT \(} $nets
}
test flow-bus-patches {the routed block is written with the router's patches, which extraction would drop} -body {
    set folder [file join $scratch patches]
    file mkdir $folder
    set script [scratch_file patches.tcl [join [list \
        [list namespace eval block {variable sourced 1}] [list source $flow] \
        [list read_db [file join $bus_out block_bus.odb]] [list read_liberty $slow] \
        [list read_liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib]] \
        [list read_sdc [file join $cases block_bus.sdc]] [list write_def [file join $folder before.def]] \
        [list block::check_routed_limits [file join $folder limits.rpt]] [list write_def [file join $folder after.def]]] \n]]
    exec openroad -exit -no_init -no_splash $script 2>@1
    set written [patches [file join $bus_out block_bus.def]]
    list [expr {$written > 0}] [expr {$written == [patches [file join $folder before.def]]}] \
        [patches [file join $folder after.def]]
} -result {1 1 0}

test flow-bus-checks {the bus block passes the rail and tap checks} -body {
    set ::env(BLOCK) [file join $bus_out block_bus.odb]
    set failed [catch {exec openroad -exit -no_init -no_splash [file join $root block def_checks.tcl] 2>@1} output]
    unset ::env(BLOCK)
    list $failed [lmap line [split $output \n] {lrange $line 0 1}]
} -match glob -result {0 {{vddl_reach pass} {tap_distance pass}}}

test flow-bus-dense {the same lanes at 80% utilisation are placed, repaired and routed} -body {
    run_flow $cases/block_bus_dense.cfg
} -result {0 {{block: 8 rows of 180 sites, 96 netlist instances at 80.0% of the core} {block: 2 ts33_inv_2 pairs from repair, 32 nets to VDDL-related pins left as drawn}}}

test flow-margins {margins off the grid are moved onto it, and the six rows asked are built} -body {
    run_flow $cases/block_margins.cfg
} -result {0 {{block: margins of 5.000 by 5.000 um asked, 5.280 by 7.560 um on the site and row grid} {block: 6 rows of 146 sites, 36 netlist instances at 39.7% of the core} {block: 0 ts33_inv_2 pairs from repair, 12 nets to VDDL-related pins left as drawn}}}

test flow-fanout {a 1.2 V input over its limit fails the block with the net's name} -body {
    run_flow $cases/block_fanout.cfg
} -match glob -result {1 {{block: repair: net in: max_* at *, limit *; it reaches a VDDL-related pin, so it is dont_touch and not repaired}}}

test flow-heavy {outputs loaded past their limit, which no pair can split, fail the block after placement} -body {
    run_flow $cases/block_heavy.cfg
} -match glob -result {1 {{block: limits after placement: 24 violations, first net out*: max_* at drive_*/Y is *, limit *}}}

test flow-usage {without CONFIG the flow prints its usage and exits 1} -body {
    run_flow {}
} -match glob -result {1 {{usage: CONFIG=SETTINGS openroad *}}}

test flow-bad-settings {bad settings stop the flow with one line naming them} -body {
    run_flow [scratch_file flow_bad.cfg "netlist block_lanes.v\ntop block_lanes\n"]
} -match glob -result {1 {{block: settings */flow_bad.cfg: no sdc}}}

# A good run, then a bad one of the same block into the same folder: nothing of the first may
# be left for a check to read as new
test flow-stale-outputs {a failed run leaves no output of the run before it} -body {
    set out [file join $scratch stale]
    set good [scratch_file stale_good.cfg [join [list "netlist [file join $cases netlist_good.v]" "top netlist_good" \
        "sdc [file join $cases netlist_cases.sdc]" "rows 2" "sites 60" "out $out"] \n]]
    set bad [scratch_file stale_bad.cfg "[char::read_file $good]\ndomains {out VDDL}\n"]
    set first [lindex [run_flow $good] 0]
    set written [lsort [glob -nocomplain -directory $out -tails *]]
    set second [lindex [run_flow $bad] 0]
    list $first $written $second [lsort [glob -nocomplain -directory $out -tails *]]
} -result {0 {constraints.sdc limits.rpt netlist_good.def netlist_good.odb netlist_good.v route_drc.rpt routed.spef} 1 constraints.sdc}

test flow-out-netlist {the flow refuses an out in the netlist's own folder and keeps the netlist} -body {
    set folder [file join $scratch keep]
    file mkdir $folder
    file copy -force [file join $cases netlist_good.v] [file join $cases netlist_cases.sdc] $folder
    set before [char::read_file [file join $folder netlist_good.v]]
    set result [run_flow [scratch_file keep/keep.cfg "netlist netlist_good.v\ntop netlist_good\nsdc netlist_cases.sdc\nrows 2\nsites 60\nout $folder\n"]]
    list $result [expr {[char::read_file [file join $folder netlist_good.v]] eq $before}]
} -match glob -result {{1 {{block: settings */keep/keep.cfg: out */keep would write */keep/netlist_good.v, which is an input of the flow}}} 1}

test flow-no-views {a views folder without the library LEF stops the flow} -body {
    file mkdir [file join $scratch empty lef]
    run_flow [scratch_file flow_no_views.cfg "netlist block_lanes.v\ntop block_lanes\nsdc block_lanes.sdc\nrows 6\nsites 146\nviews empty\nout build/test/flow/no_views"]
} -match glob -result {1 {{block: no library LEF */empty/lef/ts33.lef}}}

cleanupTests
