# What the characteriser measures on each cell

namespace eval char {
    variable cells {}
    variable families {}

    # Library's max_transition (ns), the top of every slew index. Each output's
    # max_capacitance is the load at which its transition reaches it at the slow corner.
    variable max_transition 1.5
}

# Grid of one cell family: input slews (ns, 20% to 80%) by output loads (pF), and
# the least time (ns) that an edge is given to settle before the next one
proc char::family {name slews loads {settle 5.0}} {
    variable families
    dict set families $name [dict create slews $slews loads $loads settle $settle]
}

# cell NAME key value ...: ports in schematic order, inputs with their supply,
# outputs with their function (a Tcl expression over the inputs) and family; a
# shifter gives its data inputs and the VDDL and VDDH ranges it is built for, an
# isolation cell its data and enable pins, and a filler filler 1
proc char::cell {name args} {
    variable cells
    set defaults {inputs {} outputs {} family "" supplies {VDDH VDDL} ground VSS logic 1 filler 0 shifter {} isolation {}}
    dict set cells $name [dict merge $defaults $args]
}

# Every family's slews start at 5 ps, below the fastest edge that a kit cell gives at a
# ts33 input in OpenSTA: 8.6 ps at the typical corner, 11.6 ps at the slow one and 7.1 ps
# with the kit's fast Liberty, from sg13g2_inv_8 falling into ts33_lsup_se_1's A
# (tests/slew_index.test finds it again). Above it the index ends at max_transition.
namespace eval char {
    variable slews {0.005 0.2 0.6 1.5}
}

# Loads run from a lone light pin to past max_capacitance, where the slow corner's slowest
# transition reaches max_transition: near 0.155 pF for ts33_inv_1
char::family hv_gate $char::slews {0.001 0.01 0.05 0.2}

# Twice the drive, so twice the loads, but starting at 4 fF. With a 1.5 ns input edge ts33_inv_2's Y
# passes 50% before A does below about 3 fF at the typical corner, and the characteriser refuses a
# negative delay. One ts33_inv_1 input is already 5.7 fF.
char::family hv_gate_2 $char::slews {0.004 0.02 0.1 0.4}

char::cell ts33_inv_1 \
    ports {A Y VDDH VDDL VSS} \
    inputs {A VDDH} \
    outputs {Y {!A}} \
    liberty_function {Y "!A"} \
    family hv_gate

char::cell ts33_inv_2 \
    ports {A Y VDDH VDDL VSS} \
    inputs {A VDDH} \
    outputs {Y {!A}} \
    liberty_function {Y "!A"} \
    family hv_gate_2

# Up-shifters drive an HV gate or more, and their output inverters reach max_transition
# between 0.09 pF (ts33_isolo_1) and 0.2 pF (ts33_lsup_se_1) at the slow corner. Only P1
# charges the single-ended shifter's inner node, so an edge is given 10 ns to settle.
char::family lsup $char::slews {0.005 0.02 0.06 0.25} 10.0

foreach shifter {ts33_lsup_cc_1 ts33_lsup_se_1} {
    char::cell $shifter \
        ports {A X VDDH VDDL VSS} \
        inputs {A VDDL} \
        outputs {X {A}} \
        liberty_function {X "A"} \
        family lsup \
        shifter {data A input_range {0.95 1.32} output_range {3.0 3.6}}
}

# ISO comes from the VDDH domain, because it must hold while VDDL is off
char::cell ts33_isolo_1 \
    ports {A ISO X VDDH VDDL VSS} \
    inputs {A VDDL ISO VDDH} \
    outputs {X {A && !ISO}} \
    liberty_function {X "A&!ISO"} \
    family lsup \
    shifter {data A enable ISO input_range {0.95 1.32} output_range {3.0 3.6}} \
    isolation {data A enable ISO}

char::cell ts33_tap \
    ports {VDDH VDDL VSS} \
    logic 0

foreach sites {1 2 4 8} {
    char::cell ts33_fill_$sites \
        ports {VDDH VDDL VSS} \
        logic 0 \
        filler 1
}

proc char::cell_info {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no cell named $name in the characteriser's table"
    }
    return [dict get $cells $name]
}

proc char::grid {name} {
    variable families
    set info [cell_info $name]
    return [dict get $families [dict get $info family]]
}

# Output levels for an input vector, from the cell's function
proc char::evaluate {name vector} {
    set info [cell_info $name]
    set levels {}
    foreach {output function} [dict get $info outputs] {
        set expression $function
        foreach {pin level} $vector {
            set expression [regsub -all "\\m$pin\\M" $expression $level]
        }
        dict set levels $output [expr "($expression) ? 1 : 0"]
    }
    return $levels
}

# Every input vector as a pin-level dict, first input most significant
proc char::vectors {name} {
    set pins [dict keys [dict get [cell_info $name] inputs]]
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        set bit [expr {$count - 1}]
        foreach pin $pins {
            dict set vector $pin [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend result $vector
    }
    return $result
}

# The output edge that an input edge gives, in each side state: a list of
# side vector, output, output edge (rise or fall), or nothing where it does not switch
proc char::arc_edges {name input edge} {
    set info [cell_info $name]
    set sides {}
    foreach vector [vectors $name] {
        if {[dict get $vector $input] != ($edge eq "rise" ? 0 : 1)} {
            continue
        }
        set before [evaluate $name $vector]
        dict set vector $input [expr {$edge eq "rise" ? 1 : 0}]
        set after [evaluate $name $vector]
        foreach {output level} $after {
            if {$level != [dict get $before $output]} {
                lappend sides [dict remove $vector $input] $output [expr {$level ? "rise" : "fall"}]
            }
        }
    }
    return $sides
}

proc char::timing_sense {name input output} {
    set senses {}
    foreach edge {rise fall} {
        foreach {side out outedge} [arc_edges $name $input $edge] {
            if {$out eq $output} {
                lappend senses [expr {$edge eq $outedge ? "positive_unate" : "negative_unate"}]
            }
        }
    }
    set senses [lsort -unique $senses]
    if {[llength $senses] != 1} {
        return non_unate
    }
    return [lindex $senses 0]
}
