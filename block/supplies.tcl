# Supplies of a ts33 block by pdngen, run by block::supplies once the rows carry their end caps

namespace eval block {
    variable end_cap ts33_tap
    variable rail_bottom 3.56
    variable rail_top 4.00
    variable stripe_width 1.0
    variable metal4_distance 7.2
    variable metal5_distance 3.36
}

# Centres of evenly spread stripes, in database units from the die's origin,
# where the routing tracks start, as {first distance count}: as many as fit
# between low and high at the given distance, or least of them closer
# together but never closer than closest. Empty when even that fails.
proc block::spread {low high distance closest grid least} {
    if {$high < $low} {
        return {}
    }
    set count [expr {max(($high - $low) / $distance + 1, $least)}]
    set distance [expr {min($distance, ($high - $low) / ($count - 1) / $grid * $grid)}]
    while {$distance >= $closest} {
        set length [expr {($count - 1) * $distance}]
        set middle [expr {($low + $high - $length) / 2}]
        foreach first [list [expr {round(double($middle) / $grid) * $grid}] \
                [expr {entier(ceil(double($low) / $grid)) * $grid}]] {
            if {$first >= $low && $first + $length <= $high} {
                return [list $first $distance $count]
            }
        }
        incr distance -$grid
    }
    return {}
}

# Each row with its end caps as {name y left_cap right_cap}, a cap being {xMin xMax}
proc block::end_caps {block width} {
    variable end_cap
    set rows {}
    foreach row [lsort -command block::by_height [$block getRows]] {
        lassign [$row getOrigin] left y
        set right [expr {$left + [$row getSiteCount] * [$row getSpacing]}]
        set caps [dict create]
        foreach inst [$block getInsts] {
            set box [$inst getBBox]
            if {[$box yMin] != $y || [[$inst getMaster] getName] ne $end_cap} {
                continue
            }
            if {[$box xMin] == $left} {
                dict set caps left [list [$box xMin] [$box xMax]]
            }
            if {[$box xMax] == $right} {
                dict set caps right [list [$box xMin] [$box xMax]]
            }
        }
        foreach side {left right} {
            if {![dict exists $caps $side]} {
                error "core $width um wide: row [$row getName] has no $end_cap end cap at its $side end"
            }
        }
        lappend rows [list [$row getName] $y [dict get $caps left] [dict get $caps right]]
    }
    if {[llength $rows] == 0} {
        error "core $width um wide: no rows"
    }
    return $rows
}

proc block::by_height {row other} {
    expr {[lindex [$row getOrigin] 1] - [lindex [$other getOrigin] 1]}
}

proc block::core_width {block} {
    set core [$block getCoreArea]
    format %.2f [expr {[$core dx] / double([$block getDbUnitsPerMicron])}]
}

proc block::supplies {} {
    variable stripe_width
    variable metal4_distance
    variable metal5_distance
    set block [ord::get_db_block]
    set tech [ord::get_db_tech]
    set units [$block getDbUnitsPerMicron]
    set core [$block getCoreArea]
    set die [$block getDieArea]
    set width [core_width $block]
    set rows [end_caps $block $width]
    set half [expr {round($stripe_width * $units / 2)}]

    # end-cap columns
    set left_column [list [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 2 0}]] \
        [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 2 1}]]]
    set right_column [list [tcl::mathfunc::min {*}[lmap row $rows {lindex $row 3 0}]] \
        [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 3 1}]]]

    # Metal4 stripes stay off the end-cap columns, where the VDDL via stacks
    # need their Metal4 pads. At a fixed offset and pitch one lands on the
    # right column at about a third of all core widths, and pdngen then drops
    # that column's Metal2 stripe, with its failed vias only in
    # -failed_via_report.
    set metal4 [spread [expr {[lindex $left_column 1] + $half - [$die xMin]}] \
        [expr {[lindex $right_column 0] - $half - [$die xMin]}] \
        [expr {round($metal4_distance * $units)}] [expr {4 * $half}] \
        [[$tech findLayer Metal4] getPitchX] 2]
    if {$metal4 eq ""} {
        error "core $width um wide: no room for two Metal4 stripes between the end-cap columns"
    }

    # pdngen takes an offset as a stripe's centre but wants it a whole width
    # below the top of the core
    set metal5 [spread [expr {[$core yMin] + $half - [$die yMin]}] \
        [expr {[$core yMax] - 2 * $half - [$die yMin]}] \
        [expr {round($metal5_distance * $units)}] [expr {4 * $half}] \
        [[$tech findLayer Metal5] getPitchY] 3]
    if {$metal5 eq ""} {
        error "core $width um wide: no room for three Metal5 stripes in the core's height"
    }

    # nets
    add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
    add_global_connection -net VDDL -pin_pattern {^VDDL$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -name CORE -power VDDH -ground VSS -secondary_power VDDL
    define_pdn_grid -name grid -voltage_domains CORE -pins Metal5

    # Metal1 follow-pins
    add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins -nets {VDDH VSS}

    # Metal4, VDDH and VSS by turns
    lassign $metal4 first distance count
    set first [expr {$first + [$die xMin] - [$core xMin]}]
    foreach net {VDDH VSS} number [list [expr {($count + 1) / 2}] [expr {$count / 2}]] {
        add_pdn_stripe -grid grid -layer Metal4 -width $stripe_width -nets $net \
            -offset [expr {$first / double($units)}] -pitch [expr {2 * $distance / double($units)}] \
            -number_of_straps $number
        incr first $distance
    }

    # Metal5, VDDH, VSS and VDDL by turns
    lassign $metal5 first distance count
    set first [expr {$first + [$die yMin] - [$core yMin]}]
    foreach net {VDDH VSS VDDL} number [list [expr {($count + 2) / 3}] [expr {($count + 1) / 3}] \
            [expr {$count / 3}]] {
        add_pdn_stripe -grid grid -layer Metal5 -width $stripe_width -nets $net \
            -offset [expr {$first / double($units)}] -pitch [expr {3 * $distance / double($units)}] \
            -number_of_straps $number -extend_to_boundary
        incr first $distance
    }

    # VDDL reaches the cells only through their abutted Metal2 rails, so a
    # stripe over each end-cap column joins every row's rail at both ends.
    # Without -extend_to_boundary pdngen trims a stripe to its outermost via.
    set left [expr {([lindex $left_column 0] + [lindex $left_column 1]) / 2}]
    set right [expr {([lindex $right_column 0] + [lindex $right_column 1]) / 2}]
    add_pdn_stripe -grid grid -layer Metal2 -width 0.44 -nets VDDL \
        -offset [expr {($left - [$core xMin]) / double($units)}] \
        -pitch [expr {($right - $left) / double($units)}] -number_of_straps 2 -extend_to_boundary

    add_pdn_connect -grid grid -layers {Metal1 Metal4}
    add_pdn_connect -grid grid -layers {Metal4 Metal5}
    add_pdn_connect -grid grid -layers {Metal2 Metal5}
    pdngen
}

# Errors unless a Metal2 VDDL stripe over each end-cap column covers every
# row's rail and is joined by vias to a Metal5 VDDL stripe
proc block::check_vddl_stripes {{block ""}} {
    variable rail_bottom
    variable rail_top
    if {$block eq ""} {
        set block [ord::get_db_block]
    }
    set units [$block getDbUnitsPerMicron]
    set width [core_width $block]
    set rows [end_caps $block $width]
    set net [$block findNet VDDL]
    if {$net eq "NULL"} {
        error "core $width um wide: no net VDDL"
    }

    # shapes, each {bottom top xMin yMin xMax yMax}, with a via's two layers
    set shapes {}
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if {[$box isVia]} {
                set via [$box getBlockVia]
                if {$via eq "NULL"} {
                    set via [$box getTechVia]
                }
                set layers [list [[$via getBottomLayer] getName] [[$via getTopLayer] getName]]
            } else {
                set layer [[$box getTechLayer] getName]
                set layers [list $layer $layer]
            }
            lappend shapes [list {*}$layers [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
    }

    # Shapes that touch on a common layer are joined.
    set count [llength $shapes]
    set parent [lsearch -all [lrepeat $count x] x]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] bottom top x1 y1 x2 y2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other_bottom other_top u1 v1 u2 v2
            if {$x1 <= $u2 && $u1 <= $x2 && $y1 <= $v2 && $v1 <= $y2
                    && ($bottom in [list $other_bottom $other_top] || $top in [list $other_bottom $other_top])} {
                lset parent [root $parent $i] [root $parent $j]
            }
        }
    }
    set metal5 {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] bottom top
        if {$bottom eq "Metal5" && $top eq "Metal5"} {
            lappend metal5 [root $parent $i]
        }
    }

    # one stripe a column
    set problems {}
    foreach side {left right} index {2 3} {
        set over {}
        set whole {}
        for {set i 0} {$i < $count} {incr i} {
            lassign [lindex $shapes $i] bottom top x1 y1 x2 y2
            if {$bottom ne "Metal2" || $top ne "Metal2"} {
                continue
            }
            set missed ""
            set touched 0
            foreach row $rows {
                lassign [lindex $row $index] left right
                set y [lindex $row 1]
                if {$x1 < $right && $x2 > $left} {
                    set touched 1
                }
                if {!($x1 < $right && $x2 > $left && $y1 <= $y + round($rail_bottom * $units)
                        && $y2 >= $y + round($rail_top * $units)) && $missed eq ""} {
                    set missed [lindex $row 0]
                }
            }
            if {$touched && $missed ne ""} {
                lappend over $missed
            } elseif {$missed eq ""} {
                lappend whole $i
            }
        }
        if {[llength $whole] > 0} {
            set fed 0
            foreach i $whole {
                if {[root $parent $i] in $metal5} {
                    set fed 1
                }
            }
            if {!$fed} {
                lappend problems "the Metal2 VDDL stripe over the $side end-cap column has no vias to Metal5 VDDL"
            }
        } elseif {[llength $over] > 0} {
            lappend problems "the Metal2 VDDL stripe over the $side end-cap column misses the rail of row [lindex $over 0]"
        } else {
            lappend problems "no Metal2 VDDL stripe over the $side end-cap column"
        }
    }
    if {[llength $problems] > 0} {
        error "core $width um wide: [join $problems {; }]"
    }
}

proc block::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}
