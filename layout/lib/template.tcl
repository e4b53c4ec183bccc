# ts33 row template for Magic on ihp-sg13g2

namespace eval ts33 {
    variable site_width 0.48
    variable height 7.56
    variable rail_width 0.44
    variable vddl_y 3.78
    variable nwell_bottom 4.20
    variable scale 200
    variable cell ""
    variable width 0
    variable part 0
    variable pins {}
    variable windows {}
    variable islands {}
    variable island_bottom 0.90
    variable island_top 2.40
    variable island_side 0.31
    variable window_least 0.86
    variable window_edge 0.86
    variable window_side 0.43
}

# microns to Magic internal units (5 nm)
proc ts33::u {microns} {
    variable scale
    return [expr {int(round($microns * $scale))}]
}

proc ts33::box_um {x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
}

proc ts33::rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

proc ts33::clear {layers x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    erase $layers
}

# Start a cell of a whole number of sites with its rails, wells and marker
proc ts33::frame {name sites} {
    variable cell
    variable width
    variable height
    variable site_width
    variable rail_width
    variable vddl_y
    variable part
    variable pins
    variable windows
    variable islands

    set cell $name
    set width [expr {$sites * $site_width}]
    set part 0
    set pins {}
    set windows {}
    set islands {}
    units internal
    drc off
    cellname create ${name}_draft
    load ${name}_draft
    return $width
}

# Place one kit device with its own generator, centred at x y
proc ts33::device {kind x y args} {
    variable cell
    variable part

    set defaults [sg13g2::${kind}_defaults]
    set options {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0 guard 0}
    set parameters [dict merge $defaults $options $args]
    set parameters [sg13g2::${kind}_check $parameters]

    incr part
    set piece ${cell}_part$part
    cellname create $piece
    load $piece
    box 0 0 0 0
    sg13g2::${kind}_draw $parameters
    load ${cell}_draft
    box [u $x] [u $y] [u $x] [u $y]
    getcell $piece child 0 0
}

# An opening in ThickGateOx for LV devices, kept to the template's distances
proc ts33::lv_window {x1 y1 x2 y2} {
    variable windows
    variable width
    variable height
    variable window_least
    variable window_edge
    variable window_side
    if {$x2 - $x1 < $window_least - 1e-6 || $y2 - $y1 < $window_least - 1e-6} {
        error "LV window $x1 $y1 $x2 $y2 is smaller than $window_least um"
    }
    if {$y1 < $window_edge - 1e-6 || $y2 > $height - $window_edge + 1e-6} {
        error "LV window $x1 $y1 $x2 $y2 is nearer than $window_edge um to the top or bottom edge"
    }
    if {$x1 < $window_side - 1e-6 || $x2 > $width - $window_side + 1e-6} {
        error "LV window $x1 $y1 $x2 $y2 is nearer than $window_side um to a side"
    }
    lappend windows [list $x1 $y1 $x2 $y2]
}

# An NWell on VDDL for LV PMOS, inside the template's island band
proc ts33::lv_island {x1 x2} {
    variable islands
    variable width
    variable island_side
    if {$x1 < $island_side - 1e-6 || $x2 > $width - $island_side + 1e-6} {
        error "LV island from $x1 to $x2 is nearer than $island_side um to a side"
    }
    lappend islands [list $x1 $x2]
}

# Mask hint rectangles: the cell box less every LV window, cut into bands
proc ts33::thick_oxide_hints {} {
    variable width
    variable height
    variable windows
    set hints {}
    set edges [list 0.0 $height]
    foreach window $windows {
        lappend edges [lindex $window 1] [lindex $window 3]
    }
    set edges [lsort -real -unique $edges]
    foreach bottom [lrange $edges 0 end-1] top [lrange $edges 1 end] {
        set left 0.0
        foreach window [lsort -real -index 0 $windows] {
            lassign $window x1 y1 x2 y2
            if {$y1 <= $bottom && $y2 >= $top} {
                if {$x1 > $left} {
                    lappend hints [u $left] [u $bottom] [u $x1] [u $top]
                }
                set left $x2
            }
        }
        if {$left < $width} {
            lappend hints [u $left] [u $bottom] [u $width] [u $top]
        }
    }
    return $hints
}

# Rails, NWell band, VDDL rail and the thick-oxide marker over the whole cell
proc ts33::finish_frame {} {
    variable width
    variable height
    variable rail_width
    variable vddl_y
    variable nwell_bottom

    set half [expr {$rail_width / 2.0}]
    rect m1 0 -$half $width $half
    rect m1 0 [expr {$height - $half}] $width [expr {$height + $half}]
    rect m2 0 [expr {$vddl_y - $half}] $width [expr {$vddl_y + $half}]

    # Generated wells reach past the cell; the band is redrawn edge to edge
    clear nwell -20 -20 0 [expr {$height + 20}]
    clear nwell $width -20 [expr {$width + 20}] [expr {$height + 20}]
    clear nwell -20 $height [expr {$width + 20}] [expr {$height + 20}]
    clear nwell -20 -20 [expr {$width + 20}] $nwell_bottom
    rect nwell 0 $nwell_bottom $width $height

    variable islands
    variable island_bottom
    variable island_top
    foreach island $islands {
        rect nwell [lindex $island 0] $island_bottom [lindex $island 1] $island_top
    }
}

# Pins are labelled after flattening, so that their port settings survive
proc ts33::pin {name layer x1 y1 x2 y2 direction {use signal} {shape ""}} {
    variable pins
    lappend pins [list $name $layer $x1 $y1 $x2 $y2 $direction $use $shape]
}

proc ts33::label_pin {index name layer x1 y1 x2 y2 direction use {shape ""}} {
    box_um $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    port class $direction
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
    select clear
}

proc ts33::rail_pins {} {
    variable width
    variable height
    variable rail_width
    variable vddl_y

    set half [expr {$rail_width / 2.0}]
    pin VDDH m1 0 [expr {$height - $half}] $width [expr {$height + $half}] inout power abutment
    pin VDDL m2 0 [expr {$vddl_y - $half}] $width [expr {$vddl_y + $half}] inout power abutment
    pin VSS m1 0 -$half $width $half inout ground abutment
}

# Flatten the draft into the real cell and set its abstract properties
proc ts33::seal {{class CORE}} {
    variable cell
    variable width
    variable height

    load ${cell}_draft
    select top cell
    flatten $cell
    load $cell
    finish_frame
    property FIXED_BBOX "0 0 [u $width] [u $height]"
    property MASKHINTS_THKOX [thick_oxide_hints]
    property LEFclass $class
    property LEFsite ts33_site
    property LEFsymmetry "X Y"
    foreach child [cellname list children $cell] {
        error "$cell still holds $child after flattening"
    }

    variable pins
    set index 0
    foreach entry $pins {
        label_pin [incr index] {*}$entry
    }
}

proc ts33::write_views {gds_dir lef_dir} {
    variable cell
    file mkdir $gds_dir $lef_dir
    load $cell
    gds write [file join $gds_dir $cell.gds]

    # Magic's own LEF is kept only if routing_lef accepts it
    set lef [file join $lef_dir $cell.lef]
    lef write $lef.magic
    routing_lef $lef.magic $lef "# Generated by layout/build.tcl from layout/cells/$cell.tcl with Magic's lef write and layout/lib/lef.tcl; do not edit."
    file delete $lef.magic
}
