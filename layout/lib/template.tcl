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

    set cell $name
    set width [expr {$sites * $site_width}]
    set part 0
    set pins {}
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
    variable pins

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
    set bounds "0 0 [u $width] [u $height]"
    property FIXED_BBOX $bounds
    property MASKHINTS_THKOX $bounds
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
    lef write [file join $lef_dir $cell.lef]
}
