# Input capacitance of ts33_inv_1 against a hand value from the kit's model parameters
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set scratch [file join $char::root build test input_capacitance]
set typical [char::corner $char::limits typ_1p2V_3p3V_25C]
set netlist [char::read_netlist [file join $char::build extracted ts33_inv_1.spice] ts33_inv_1]
set tolerance 0.2

# Oxide permittivity, EPSROXO = 3.9 in both models of sg13g2_moshv_parm.lib;
# cornerMOShv.lib mos_tt scales TOXO and TOXOVO by 1.0, and TOXOVO equals TOXO
set epsilon_ox [expr {3.9 * 8.8541878e-12}]

# Parameters of sg13g2_hv_nmos_psp and sg13g2_hv_pmos_psp (sg13g2_moshv_parm.lib)
# with pre_layout=0 as in the extracted netlist, which takes 10 nm and 24 nm off LOV
# and 100 nm off the pmos DLQ; w and l are those of X0 and X1
set nmos {w 1.0e-6 l 0.45e-6 toxo 7.4256e-9 lvaro 3.499e-8 lvarl -0.09125 lap 6.3866e-8
    wot 3.0e-8 dlq 5.2202e-8 dwq 3.0e-8 lov 5.3866e-8 cgbovl 2.522e-16 nsubo 1.8552e23}
# The pmos CGBOVL of -4.669e-16 is replaced by zero, because PSP clips it there
set pmos {w 2.0e-6 l 0.40e-6 toxo 6.945e-9 lvaro -1.735e-9 lvarl 0.0 lap 3.471e-8
    wot 0.0 dlq -6.463e-8 dwq 3.0e-8 lov 1.071e-8 cgbovl 0.0 nsubo 4.2268e23}

# Gate charge per volt of full swing (F), with COX, CGOV and CGBOV scaled as in
# PSP103_scaling.include. The source overlap counts once and the drain overlap
# twice, because the drain swings the other way over the same edge. Over the
# edge the surface potential moves by about 2 phi_F (charge-sheet picture), so
# the channel takes Cox (swing - 2 phi_F) of charge, with phi_F from NSUBO at
# 25 C and an intrinsic density of 1e16 m^-3.
proc gate {device} {
    dict with device {}
    set shift [expr {$lvaro * (1.0 + $lvarl * 1.0e-6 / $l)}]
    set length [expr {$l + $shift - 2.0 * $lap + $dlq}]
    set width [expr {$w - 2.0 * $wot + $dwq}]
    set phi_f [expr {0.025693 * log($nsubo / 1.0e16)}]
    set swing [dict get $::typical vdd]
    set oxide [expr {$::epsilon_ox * $width * $length / $toxo * (1.0 - 2.0 * $phi_f / $swing)}]
    set overlap [expr {$::epsilon_ox * $width * $lov / $toxo}]
    set bulk [expr {$cgbovl * ($l + $shift + $dlq) / 1.0e-6}]
    return [expr {$oxide + 3.0 * $overlap + $bulk}]
}

# Wiring on A from the Cw lines; the capacitor to Y counts twice for the same reason
proc wiring {netlist} {
    set total 0.0
    foreach line [dict get $netlist body] {
        lassign [regexp -all -inline {\S+} $line] name first second value
        if {![string match -nocase c* $name] || "A" ni [list $first $second]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "cannot read the capacitor line '$line'"
        }
        set other [expr {$first eq "A" ? $second : $first}]
        set total [expr {$total + ($other eq "Y" ? 2.0 : 1.0) * $value}]
    }
    return $total
}

# fF
set hand [expr {([gate $nmos] + [gate $pmos] + [wiring $netlist]) * 1e15}]

# Measured figures in fF, from one ngspice run shared by both tests
proc measured {edge} {
    global scratch typical netlist figures
    if {![info exists figures]} {
        file delete -force $scratch
        set figures [char::capacitance_job $scratch ts33_inv_1 $typical A $netlist]
    }
    return [format %.3f [expr {[dict get $figures $edge] * 1e3}]]
}

proc near {hand measured} {
    expr {abs($hand / $measured - 1.0) <= $::tolerance}
}
customMatch near near

test input-capacitance-rise {A's rising edge is within 20% of the hand value} -body {
    measured rise
} -match near -result [format %.3f $hand]

test input-capacitance-fall {A's falling edge is within 20% of the hand value} -body {
    measured fall
} -match near -result [format %.3f $hand]

cleanupTests
