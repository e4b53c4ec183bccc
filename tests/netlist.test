# The block flow refuses a netlist, SDC or settings that no user wants built: the domain rule,
# connectivity on the database, the SDC's patterns and clocks, constants and the room in the rows
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set flow [file join $root block flow.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test netlist]
set slow [file join $root lib ts33_slow_1p08V_3p0V_125C.lib]
file delete -force $scratch
file mkdir $scratch
namespace eval block {variable sourced 1}
source $flow
source [file join $root tests openroad.tcl]

proc scratch_file {name text} {
    set path [file join $::scratch $name]
    char::write_file $path $text
    return $path
}

# Settings for a case netlist of tests/cases, with absolute paths, in two rows of 60 sites
# unless other sizes are given
proc case_settings {name netlist sdc {more "rows 2\nsites 60"}} {
    set top [file rootname $netlist]
    scratch_file $name.cfg [join [list "netlist [file join $::cases $netlist]" "top $top" \
        "sdc [file join $::cases $sdc]" $more "out [file join $::scratch out_$name]"] \n]
}

proc run_case {name netlist {sdc netlist_cases.sdc} {more "rows 2\nsites 60"}} {
    run_flow [case_settings $name $netlist $sdc $more]
}

# the domain rule

test vddl-on-inverter {a 1.2 V input straight into ts33_inv_1 stops the flow and asks for a shifter} -body {
    run_case vddl_on_inverter netlist_vddl_on_inv.v
} -result {1 {{block: domain: net in, from input port in (driven by sg13g2_buf_1 in the SDC), is a 1.2 V net and reaches invert/A, a 3.3 V input; put a ts33 up-shifter between them}}}

test vddl-beside-shifter {a 1.2 V input on a shifter's A and on ts33_inv_1 stops the flow naming the inverter} -body {
    run_case vddl_beside_shifter netlist_vddl_beside_shifter.v
} -result {1 {{block: domain: net in, from input port in (driven by sg13g2_buf_1 in the SDC), is a 1.2 V net and reaches invert/A, a 3.3 V input; put a ts33 up-shifter between them}}}

test vddl-on-iso {a 1.2 V net on ISO of the isolation cell stops the flow} -body {
    run_case vddl_on_iso netlist_vddl_on_iso.v
} -result {1 {{block: domain: net in, from input port in (driven by sg13g2_buf_1 in the SDC), is a 1.2 V net and reaches clamp/ISO, a 3.3 V input; put a ts33 up-shifter between them}}}

test vddh-inverter-on-a {ts33_inv_1's output on a shifter's A stops the flow} -body {
    run_case inverter_on_a netlist_inv_on_a.v
} -result {1 {{block: domain: net inverted, driven by invert/Y (ts33_inv_1), is a 3.3 V net and reaches shift/A, a 1.2 V input, whose thin gate must not see VDDH}}}

test vddh-port-on-a {a 3.3 V input port straight into a shifter's A stops the flow} -body {
    run_case port_on_a netlist_port_on_a.v
} -result {1 {{block: domain: net hv, from input port hv (driven by ts33_inv_1 in the SDC), is a 3.3 V net and reaches shift/A, a 1.2 V input, whose thin gate must not see VDDH}}}

test vddh-declared-port-on-a {a port declared VDDH in the settings on a shifter's A stops the flow} -body {
    run_case declared_on_a netlist_port_on_a.v netlist_no_drivers.sdc "rows 2\nsites 60\ndomains {hv VDDH}"
} -result {1 {{block: domain: net hv, from input port hv (declared VDDH), is a 3.3 V net and reaches shift/A, a 1.2 V input, whose thin gate must not see VDDH}}}

test one-on-a {a constant 1 on a shifter's A stops the flow} -body {
    run_case one_on_a netlist_one_on_a.v
} -result {1 {{block: domain: a constant 1 reaches shift/A, a 1.2 V input, and ts33 has no tie cell on VDDL}}}

test loads-disagree {an input of no declared domain and no driving cell on both domains stops the flow} -body {
    run_case loads_disagree netlist_vddl_beside_shifter.v netlist_no_drivers.sdc
} -result {1 {{block: domain: input port in reaches 1.2 V inputs (shift/A) and 3.3 V inputs (invert/A); declare its domain with the setting domains}}}

test declared-against-sdc {a port declared in one domain and driven by a cell of the other stops the flow} -body {
    run_case declared_against netlist_good.v netlist_cases.sdc "rows 2\nsites 60\ndomains {in VDDH}"
} -result {1 {{block: domain: port in is declared VDDH in the settings, but its SDC driving cell sg13g2_buf_1 is a 1.2 V cell}}}

test declared-output {an output port declared VDDL on a 3.3 V net stops the flow} -body {
    run_case declared_output netlist_good.v netlist_cases.sdc "rows 2\nsites 60\ndomains {out VDDL}"
} -result {1 {{block: domain: net out, driven by drive/Y (ts33_inv_2), is a 3.3 V net and reaches output port out, declared VDDL}}}

test declared-unmatched {a domains pattern that matches no port stops the flow} -body {
    run_case declared_unmatched netlist_good.v netlist_cases.sdc "rows 2\nsites 60\ndomains {inp* VDDL}"
} -result {1 {{block: settings: domains names 'inp*', which matches no port of the netlist}}}

test declared-both {a port that two patterns put in both domains stops the flow} -body {
    run_case declared_both netlist_good.v netlist_cases.sdc "rows 2\nsites 60\ndomains {in VDDL i* VDDH}"
} -result {1 {{block: settings: domains puts port in in both VDDH and VDDL}}}

# A VDDH cell put on a VDDL net, as repair or tie insertion could: the rule run on the
# database afterwards names it
test domains-after-edit {the domain rule on the database finds a VDDH inverter put on a 1.2 V net} -body {
    in_openroad after_edit $cases/netlist_good.v netlist_good $cases/netlist_cases.sdc {
        set liberty [block::liberty_pins $::slow]
        set driving [block::driving_cells [file join [file dirname $::results] after_edit.sdc]]
        block::check_domains $liberty {} $driving
        set block [ord::get_db_block]
        set inverter [odb::dbInst_create $block [[ord::get_db] findMaster ts33_inv_2] repair_1_a]
        [$inverter findITerm A] connect [$block findNet in]
        [$inverter findITerm Y] connect [odb::dbNet_create $block repair_1_inverted]
        block::check_domains $liberty {} $driving
    }
} -returnCodes error -result {domain: net in, from input port in (driven by sg13g2_buf_1 in the SDC), is a 1.2 V net and reaches repair_1_a/A, a 3.3 V input; put a ts33 up-shifter between them}

test domains-after-edit-clean {the same database before the edit passes the rule} -body {
    in_openroad after_edit_clean $cases/netlist_good.v netlist_good $cases/netlist_cases.sdc {
        set driving [block::driving_cells [file join [file dirname $::results] after_edit_clean.sdc]]
        set inputs [block::check_domains [block::liberty_pins $::slow] {} $driving]
        list [dict get $inputs in] [dict get $inputs hv] [dict size $inputs]
    }
} -result {{VDDL {driven by sg13g2_buf_1 in the SDC}} {VDDH {driven by ts33_inv_1 in the SDC}} 2}

test domains-inverted-driver {ts33_inv_1 driving a shifter's A, with a 1.2 V input on the inverter too, is refused} -body {
    in_openroad domains_driven $cases/block_domains.v block_domains $cases/block_lanes.sdc {
        set driving [block::driving_cells [file join [file dirname $::results] domains_driven.sdc]]
        block::check_domains [block::liberty_pins $::slow] {} $driving
    }
} -returnCodes error -match glob -result {domain: net * reaches *}

# write_sdc's driving cells

test driving-cells-garbled {a set_driving_cell line of write_sdc that cannot be read is an error} -body {
    in_openroad driving_garbled $cases/netlist_good.v netlist_good $cases/netlist_cases.sdc {
        proc write_sdc {args} {
            char::write_file [lindex $args end] "set_driving_cell -lib_cell sg13g2_buf_1 \[all_inputs\]\n"
        }
        block::driving_cells [file join [file dirname $::results] driving_garbled.sdc]
    }
} -returnCodes error -result {write_sdc line cannot be read: 'set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]'}

test driving-cell-foreign {a driving cell of neither the kit's 1.2 V cells nor ts33 is an error} -body {
    block::cell_domain nokit_buf_1 [block::liberty_pins $slow]
} -returnCodes error -result {sdc: driving cell nokit_buf_1 is neither a kit 1.2 V cell nor a ts33 cell with one output domain}

test driving-cell-domains {a kit cell is 1.2 V and ts33_inv_1 3.3 V} -body {
    set liberty [block::liberty_pins $slow]
    list [block::cell_domain sg13g2_buf_1 $liberty] [block::cell_domain ts33_inv_1 $liberty]
} -result {VDDL VDDH}

# connectivity

test input-left-out {an inverter whose input is left out of the instance stops the flow naming it} -body {
    run_case left_out netlist_input_left_out.v
} -result {1 {{block: netlist: input A of instance invert (ts33_inv_1) is on no net}}}

test input-open {an inverter whose input is connected to nothing stops the flow naming it} -body {
    run_case input_open netlist_input_open.v
} -result {1 {{block: netlist: input A of instance invert (ts33_inv_1) is on no net}}}

test pin-unknown {a pin name the cell lacks stops the flow naming the instance and pin} -body {
    run_case pin_unknown netlist_pin_unknown.v
} -match glob -result {1 {{block: netlist: instance invert has no pin IN (*/tests/cases/netlist_pin_unknown.v line 9)}}}

test netlist-garbled {a netlist that cannot be parsed stops the flow naming its line} -body {
    run_case garbled netlist_garbled.v
} -match glob -result {1 {{block: netlist */tests/cases/netlist_garbled.v: */tests/cases/netlist_garbled.v line 10, syntax error}}}

test sdc-absent {an SDC that is not there stops the flow} -body {
    run_flow [case_settings sdc_absent netlist_good.v netlist_absent.sdc]
} -match glob -result {1 {{block: settings *: sdc */tests/cases/netlist_absent.sdc does not exist}}}

test kit-cell {a kit cell in the netlist stops the flow naming the instance} -body {
    run_case kit_cell netlist_kit_cell.v
} -result {1 {{block: netlist: instance kit LEF master sg13g2_inv_1 not found.}}}

test output-undriven {an output port driven by nothing stops the flow naming it} -body {
    run_case output_undriven netlist_output_undriven.v
} -result {1 {{block: netlist: output port out is driven by nothing}}}

test two-outputs {two cell outputs on one net stop the flow naming both} -body {
    run_case two_outputs netlist_two_outputs.v
} -result {1 {{block: netlist: net both has 2 drivers: first/Y (ts33_inv_1), second/Y (ts33_inv_1)}}}

# OpenROAD's reader joins the two inputs into one net, which then has both ports as drivers
test two-assigns {two assigns that short two inputs stop the flow naming both ports} -body {
    run_case two_assigns netlist_two_assigns.v
} -result {1 {{block: netlist: net hv has 2 drivers: port hv, port in}}}

test supply-as-signal {VDDL used as a signal stops the flow} -body {
    run_case supply_signal netlist_supply_signal.v
} -result {1 {{block: netlist: pin shift/A is on the supply VDDL, which is no signal}}}

test constant-zero {a constant 0 on ISO stops the flow, because ts33 has no tie cell yet} -body {
    run_case zero_on_iso netlist_zero_on_iso.v
} -result {1 {{block: netlist: pin clamp/ISO is tied to a constant 0, and ts33 has no tie cell yet}}}

# the SDC

test sdc-pattern {an SDC pattern that matches nothing stops the flow naming the command} -body {
    run_case sdc_typo netlist_good.v netlist_typo.sdc
} -result {1 {{block: sdc netlist_typo.sdc: 'set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports inp*]': port 'inp*' not found.}}}

test sdc-period-zero {a clock of period 0 stops the flow} -body {
    run_case period_zero netlist_good.v netlist_period_zero.sdc
} -result {1 {{block: sdc netlist_period_zero.sdc: clock clock has a period of 0.000000, not above 0}}}

test sdc-period-negative {a clock of negative period stops the flow naming the command} -body {
    run_case period_negative netlist_good.v netlist_period_negative.sdc
} -result {1 {{block: sdc netlist_period_negative.sdc: 'create_clock -name clock -period -1': period '-1' is not a positive float.}}}

# inputs without a driving cell

test default-drivers {inputs with no driving cell get the default of their domain, said in the log, and the block routes} -body {
    run_case default_drivers netlist_good.v netlist_no_drivers.sdc
} -result {0 {{block: input port hv (3.3 V) has no driving cell in the SDC, so it is driven by ts33_inv_1} {block: input port in (1.2 V) has no driving cell in the SDC, so it is driven by sg13g2_buf_1} {block: 2 rows of 60 sites, 3 netlist instances at 30.0% of the core} {block: 0 ts33_inv_2 pairs from repair, 1 nets to VDDL-related pins left as drawn}}}

test good-block {the good block of the same shape with its SDC routes clean} -body {
    run_case good netlist_good.v
} -result {0 {{block: 2 rows of 60 sites, 3 netlist instances at 30.0% of the core} {block: 0 ts33_inv_2 pairs from repair, 1 nets to VDDL-related pins left as drawn}}}

# one 1.2 V input on 24 shifters, with no driving cell: the default driver puts it over its limit
test default-driver-limit {a 1.2 V input with no driving cell is held to the limits of sg13g2_buf_1} -body {
    run_flow [scratch_file fanout_undriven.cfg [join [list "netlist [file join $cases block_fanout.v]" \
        "top block_fanout" "sdc [file join $cases netlist_no_drivers.sdc]" "rows 6" "utilisation 0.5" \
        "out [file join $scratch out_fanout_undriven]"] \n]]
} -match glob -result {1 {{block: input port in (1.2 V) has no driving cell in the SDC, so it is driven by sg13g2_buf_1} {block: repair: net in: max_* at *, limit *; it reaches a VDDL-related pin, so it is dont_touch and not repaired}}}

# room in the rows

test capacity-sites {six rows of 40 sites cannot hold the 12 lanes, and the message names the sites that fit} -body {
    run_flow [case_settings capacity_sites block_lanes.v block_lanes.sdc "rows 6\nsites 40"]
} -result {1 {{block: settings: sites is 40: 6 rows of 40 sites, which leave 192 sites between the taps and end caps, where the netlist's cells need 348; 76 sites fit, with 10% of the free sites left to the placers}}}

test capacity-utilisation-two-rows {a utilisation of 0.999 in two rows stops the flow naming the utilisation that fits} -body {
    run_flow [case_settings capacity_two block_lanes.v block_lanes.sdc "rows 2\nutilisation 0.999"]
} -result {1 {{block: settings: utilisation 0.999 gives 2 rows of 175 sites, which leave 302 sites between the taps and end caps, where the netlist's cells need 348; a utilisation of at most 0.773 (226 sites) fits, with 10% of the free sites left to the placers}}}

test capacity-utilisation-one-row {a utilisation of 0.999 in one row stops the flow naming the utilisation that fits} -body {
    run_flow [case_settings capacity_one block_lanes.v block_lanes.sdc "rows 1\nutilisation 0.999"]
} -result {1 {{block: settings: utilisation 0.999 gives 1 row of 349 sites, which leave 305 sites between the taps and end caps, where the netlist's cells need 348; a utilisation of at most 0.787 (443 sites) fits, with 10% of the free sites left to the placers}}}

test capacity-suggested {the utilisation named for one row routes} -body {
    run_flow [case_settings capacity_suggested block_lanes.v block_lanes.sdc "rows 1\nutilisation 0.787"]
} -result {0 {{block: 1 row of 443 sites, 36 netlist instances at 78.6% of the core} {block: 0 ts33_inv_2 pairs from repair, 12 nets to VDDL-related pins left as drawn}}}

# Six rows of 70 sites are one site short of a packing, 71 are not; at 71 the cells
# take 96.1% of the free sites and OpenROAD's detailed placement fails
test capacity-just-past {six rows of 70 sites stop the flow in the settings check} -body {
    lindex [run_flow [case_settings capacity_70 block_lanes.v block_lanes.sdc "rows 6\nsites 70"]] 1 0
} -match glob -result {block: settings: sites is 70: 6 rows of 70 sites, *; 76 sites fit, *}

test capacity-just-inside {six rows of 71 sites pass the settings check, and the placer's failure names the share} -body {
    run_flow [case_settings capacity_71 block_lanes.v block_lanes.sdc "rows 6\nsites 71"]
} -result {1 {{block: placement: detailed_placement failed (Detailed placement failed.) with the netlist's cells on 96.1% of the sites between taps; lower utilisation or give more sites}}}

test packs-exact {cells that fill their segments exactly pack} -body {
    block::packs {4 6 26 16} {26 10 16}
} -result 1

test packs-one-over {one site more than a segment holds does not pack} -body {
    block::packs {4 7 26 16} {26 10 16}
} -result 0

test packs-either-order {the widths are packed widest first, in whatever order they come} -body {
    list [block::packs {16 26 6 4} {26 10 16}] [block::packs {4 6 16 26} {26 10 16}]
} -result {1 1}

test packs-split {free sites spread over segments narrower than a cell do not pack it} -body {
    block::packs {8} {4 4 4}
} -result 0

# 12 lanes of the LEF sizes: 348 sites of 0.48 by 7.56 um are 1262.822 um2; one row of 443
# sites is 1607.694 um2, so 0.787 gives ceil(1262.822 / 0.787 / 3.6288) = 443 sites and 0.788
# gives 442
test largest-utilisation {the utilisation named gives exactly the sites that fit} -body {
    set row_area [expr {0.48 * 7.56}]
    set value [block::largest_utilisation 1262.822 $row_area 443]
    list $value [expr {int(ceil(1262.822 / $value / $row_area - 1e-9))}] \
        [expr {int(ceil(1262.822 / ($value + 0.001) / $row_area - 1e-9))}]
} -result {0.787 443 442}

cleanupTests
