# Row template limits, the cell box check on written GDS, and the Makefile's layout rule
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib template.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test layout]
file delete -force $scratch
file mkdir $scratch

# LV windows and islands in a 16-site cell

proc window {x1 y1 x2 y2} {
    set ts33::width 7.68
    set ts33::windows {}
    ts33::lv_window $x1 $y1 $x2 $y2
    return $ts33::windows
}

proc island {x1 x2} {
    set ts33::width 7.68
    set ts33::islands {}
    ts33::lv_island $x1 $x2
    return $ts33::islands
}

test window-least {a window 0.86 by 0.86 um is kept} -body {
    window 1.0 1.0 1.86 1.86
} -result {{1.0 1.0 1.86 1.86}}

test window-narrow {a window 0.855 um wide is refused} -body {
    window 1.0 1.0 1.855 2.0
} -returnCodes error -result {LV window 1.0 1.0 1.855 2.0 is smaller than 0.86 um}

test window-low {a window 0.855 um high is refused} -body {
    window 1.0 1.0 2.0 1.855
} -returnCodes error -result {LV window 1.0 1.0 2.0 1.855 is smaller than 0.86 um}

test window-bottom {a window 0.86 um from the bottom edge is kept} -body {
    window 1.0 0.86 2.0 2.0
} -result {{1.0 0.86 2.0 2.0}}

test window-bottom-past {a window 0.855 um from the bottom edge is refused} -body {
    window 1.0 0.855 2.0 2.0
} -returnCodes error -result {LV window 1.0 0.855 2.0 2.0 is nearer than 0.86 um to the top or bottom edge}

test window-top {a window 0.86 um from the top edge is kept} -body {
    window 1.0 5.0 2.0 6.70
} -result {{1.0 5.0 2.0 6.70}}

test window-top-past {a window 0.855 um from the top edge is refused} -body {
    window 1.0 5.0 2.0 6.705
} -returnCodes error -result {LV window 1.0 5.0 2.0 6.705 is nearer than 0.86 um to the top or bottom edge}

test window-left {a window 0.43 um from the left side is kept} -body {
    window 0.43 1.0 2.0 2.0
} -result {{0.43 1.0 2.0 2.0}}

test window-left-past {a window 0.425 um from the left side is refused} -body {
    window 0.425 1.0 2.0 2.0
} -returnCodes error -result {LV window 0.425 1.0 2.0 2.0 is nearer than 0.43 um to a side}

test window-right {a window 0.43 um from the right side is kept} -body {
    window 6.0 1.0 7.25 2.0
} -result {{6.0 1.0 7.25 2.0}}

test window-right-past {a window 0.425 um from the right side is refused} -body {
    window 6.0 1.0 7.255 2.0
} -returnCodes error -result {LV window 6.0 1.0 7.255 2.0 is nearer than 0.43 um to a side}

test island-left {an island 0.31 um from the left side is kept} -body {
    island 0.31 2.0
} -result {{0.31 2.0}}

test island-left-past {an island 0.305 um from the left side is refused} -body {
    island 0.305 2.0
} -returnCodes error -result {LV island from 0.305 to 2.0 is nearer than 0.31 um to a side}

test island-right {an island 0.31 um from the right side is kept} -body {
    island 5.0 7.37
} -result {{5.0 7.37}}

test island-right-past {an island 0.305 um from the right side is refused} -body {
    island 5.0 7.375
} -returnCodes error -result {LV island from 5.0 to 7.375 is nearer than 0.31 um to a side}

# Cells of our own written by KLayout, in 1 nm units: boxes {layer datatype x1 y1 x2 y2}
# and texts {layer datatype x y} in microns, with the LEF SIZE of ts33_inv_1

set writer {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("CELL")
for shape in sys.argv[2:]:
    words = shape.split()
    layer = layout.layer(int(words[0]), int(words[1]))
    values = [float(word) for word in words[2:]]
    if len(values) == 2:
        cell.shapes(layer).insert(db.DText("TX", db.DTrans(values[0], values[1])))
    else:
        cell.shapes(layer).insert(db.DBox(*values))
layout.write(sys.argv[1])
}

proc bounds {name shapes} {
    set gds [file join $::scratch $name.gds]
    set lef [file join $::scratch $name.lef]
    exec python3 -c $::writer $gds {*}$shapes
    set channel [open $lef w]
    puts $channel "MACRO CELL\n  SIZE 1.920 BY 7.560 ;\nEND CELL"
    close $channel
    return [check $gds $lef]
}

proc check {gds lef} {
    set status [catch {exec python3 [file join $::root layout bounds.py] $gds $lef 2>@1} output]
    return [list $status [lindex [split $output \n] 0]]
}

set rails {{8 0 0 -0.22 1.92 0.22} {8 0 0 7.34 1.92 7.78} {8 25 0.96 0}}

test bounds-inside {layers on the box and Metal1 rails half a rail past it pass} -body {
    bounds inside [list {14 0 0 0 1.92 7.56} {*}$rails]
} -result {0 {}}

test bounds-left {pSD 1 nm past the left side stops the cell} -body {
    bounds left [list {14 0 -0.001 0 1.92 7.56} {*}$rails]
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: pSD.drawing 14/0 spans -0.001 0.000 1.920 7.560}}

test bounds-right {pSD 1 nm past the right side stops the cell} -body {
    bounds right [list {14 0 0 0 1.921 7.56} {*}$rails]
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: pSD.drawing 14/0 spans 0.000 0.000 1.921 7.560}}

test bounds-bottom {pSD 1 nm below the bottom edge stops the cell} -body {
    bounds bottom [list {14 0 0 -0.001 1.92 7.56} {*}$rails]
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: pSD.drawing 14/0 spans 0.000 -0.001 1.920 7.560}}

test bounds-top {pSD 1 nm above the top edge stops the cell} -body {
    bounds top [list {14 0 0 0 1.92 7.561} {*}$rails]
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: pSD.drawing 14/0 spans 0.000 0.000 1.920 7.561}}

test bounds-rail-bottom {Metal1 1 nm below the VSS rail stops the cell} -body {
    bounds rail_bottom [list {8 0 0.3 -0.221 0.6 0.5} {*}$rails]
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: Metal1.drawing 8/0 spans 0.000 -0.221 1.920 7.780}}

test bounds-rail-top {Metal1 1 nm above the VDDH rail stops the cell} -body {
    bounds rail_top [list {*}$rails {8 0 0.3 7.0 0.6 7.781}]
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: Metal1.drawing 8/0 spans 0.000 -0.220 1.920 7.781}}

test bounds-rail-side {a Metal1 rail 1 nm past the right side stops the cell} -body {
    bounds rail_side {{8 0 0 -0.22 1.921 0.22}}
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: Metal1.drawing 8/0 spans 0.000 -0.220 1.921 0.220}}

test bounds-pin-reach {a Metal1 pin may reach half a rail past the edges like the rails} -body {
    bounds pin_reach {{8 2 0 -0.22 1.92 7.78}}
} -result {0 {}}

test bounds-other-reach {no layer but Metal1 reaches past the top edge} -body {
    bounds other_reach {{10 0 0 7.34 1.92 7.78}}
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: Metal2.drawing 10/0 spans 0.000 7.340 1.920 7.780}}

test bounds-text {a Metal1 text 1 nm past the right side stops the cell} -body {
    bounds text {{8 25 1.921 0}}
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: Metal1.text 8/25 spans 1.921 0.000 1.921 0.000}}

test bounds-outside-first {a box past the side is found when it comes first on its layer} -body {
    bounds outside_first {{1 0 1.5 0.6 2.0 1.6} {1 0 0.5 0.6 1.0 1.6}}
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: Activ.drawing 1/0 spans 0.500 0.600 2.000 1.600}}

test bounds-outside-second {a box past the side is found when it comes second on its layer} -body {
    bounds outside_second {{1 0 0.5 0.6 1.0 1.6} {1 0 1.5 0.6 2.0 1.6}}
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: Activ.drawing 1/0 spans 0.500 0.600 2.000 1.600}}

test bounds-layers {every layer past the box is named} -body {
    bounds layers {{14 0 0 4.0 1.95 7.0} {1 0 -0.1 0.6 1.0 1.6}}
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: pSD.drawing 14/0 spans 0.000 4.000 1.950 7.000; Activ.drawing 1/0 spans -0.100 0.600 1.000 1.600}}

test bounds-unnamed {a layer that the kit does not name is given by its numbers} -body {
    bounds unnamed {{99 3 0 0 2.0 1.0}}
} -result {1 {bounds: CELL reaches past its box 0 0 1.920 7.560: layer 99/3 spans 0.000 0.000 2.000 1.000}}

test bounds-missing-gds {a GDS that is not there stops the check} -body {
    check [file join $scratch absent.gds] [file join $scratch inside.lef]
} -match glob -result {1 {bounds: cannot read the GDS *absent.gds*}}

test bounds-garbled-gds {a file that is not GDS stops the check} -body {
    check [file join $scratch inside.lef] [file join $scratch inside.lef]
} -match glob -result {1 {bounds: *inside.lef is not a GDS file}}

test bounds-truncated-gds {a GDS cut short stops the check} -body {
    set channel [open [file join $scratch inside.gds] rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-40]
    close $channel
    check $path [file join $scratch inside.lef]
} -match glob -result {1 {bounds: cannot read the GDS *truncated.gds*}}

test bounds-missing-lef {a LEF that is not there stops the check} -body {
    check [file join $scratch inside.gds] [file join $scratch absent.lef]
} -match glob -result {1 {bounds: cannot read the LEF *absent.lef*}}

test bounds-no-size {a LEF without the cell's SIZE stops the check} -body {
    set path [file join $scratch no_size.lef]
    set channel [open $path w]
    puts $channel "MACRO OTHER\n  SIZE 1.920 BY 7.560 ;\nEND OTHER"
    close $channel
    check [file join $scratch inside.gds] $path
} -match glob -result {1 {bounds: *no_size.lef gives no SIZE for CELL}}

test bounds-no-layer-names {without the kit's layer file the check stops} -body {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch absent]
    set result [check [file join $scratch inside.gds] [file join $scratch inside.lef]]
    set env(PDK_ROOT) $saved
    set result
} -match glob -result {1 {bounds: cannot read the layer properties *sg13g2.lyp*}}

test bounds-built-cells {every built cell lies inside its LEF box} -body {
    set faults {}
    foreach path [lsort [glob [file join $root build gds ts33_*.gds]]] {
        set cell [file rootname [file tail $path]]
        lassign [check $path [file join $root build lef $cell.lef]] status line
        if {$status} {
            lappend faults $line
        }
    }
    set faults
} -result {}

# The layout rule in a copy of the Makefile and layout/, with a bad input
# patched in and views of an earlier build left in place, as after an edit

proc copy {name {patch ""}} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::root Makefile] [file join $::root layout] $folder
    if {$patch ne ""} {
        exec patch -s -p1 -d $folder -i [file join $::cases $patch.patch]
    }
    return $folder
}

proc plant {folder cell} {
    foreach path [list [file join $folder build gds $cell.gds] [file join $folder build lef $cell.lef]] {
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel "views of an earlier build"
        close $channel
        file mtime $path 1000000000
    }
}

# Exit code of make, the views left and the rule's own lines, in a make
# of its own when the tests run under make
proc build {folder cell args} {
    set code [catch {exec env -u MAKEFLAGS -u MAKELEVEL {*}$args make --no-print-directory -C $folder build/gds/$cell.gds 2>@1} output]
    set left {}
    foreach path [list build/gds/$cell.gds build/lef/$cell.lef] {
        if {[file exists [file join $folder $path]]} {
            lappend left $path
        }
    }
    set lines [lsearch -all -inline -not -regexp [split $output \n] {^(CELL=|\t|make(\[\d+\])?: \*\*\*|child process exited abnormally)}]
    return [list [expr {$code != 0}] $left [join $lines \n]]
}

# The folder's name holds a word that the rule looks for in Magic's log
# The MACRO block of a cell in a LEF's text, from MACRO to its END
proc macro_block {text cell} {
    if {![regexp "(?w)^MACRO $cell\n.*?^END $cell\n" $text block]} {
        error "no MACRO $cell"
    }
    return $block
}

test rule-good {a good cell builds, and its MACRO is the one in the committed library LEF} -body {
    set folder [copy unknown_error_free]
    plant $folder ts33_inv_1
    lassign [build $folder ts33_inv_1] failed left lines
    set channel [open [file join $folder build lef ts33_inv_1.lef]]
    set built [read $channel]
    close $channel
    set channel [open [file join $root lef ts33.lef]]
    set committed [read $channel]
    close $channel
    list $failed $left $lines [expr {[macro_block $built ts33_inv_1] eq [macro_block $committed ts33_inv_1]}]
} -result {0 {build/gds/ts33_inv_1.gds build/lef/ts33_inv_1.lef} {} 1}

test rule-tcl-error {an error in a cell's Tcl stops the build and removes the old views} -body {
    set folder [copy tcl_error layout_tcl_error]
    plant $folder ts33_inv_1
    build $folder ts33_inv_1
} -result {1 {} {layout error in ts33_inv_1: invalid command name "no_such_command"
ts33_inv_1: no views from layout/cells/ts33_inv_1.tcl (Magic exit 1, an error in its log, no GDS, no LEF), see build/log/ts33_inv_1.magic.log}}

test rule-outside {a device past the cell's side stops the build, naming the cell and the layers} -body {
    set folder [copy outside layout_outside]
    plant $folder ts33_inv_1
    build $folder ts33_inv_1
} -result {1 {} {bounds: ts33_inv_1 reaches past its box 0 0 1.920 7.560: Activ.drawing 1/0 spans 0.485 0.600 5.565 6.820; GatPoly.drawing 5/0 spans 0.330 0.420 5.225 7.000; ThickGateOx.drawing 44/0 spans 0.000 0.000 5.835 7.560; Cont.drawing 6/0 spans 0.400 0.680 5.495 6.750; Metal1.drawing 8/0 spans 0.000 -0.220 5.545 7.780
ts33_inv_1: no views from layout/cells/ts33_inv_1.tcl (geometry outside the cell box), see build/log/ts33_inv_1.magic.log}}

test rule-window {an LV window past its limit stops the build of the cell} -body {
    set folder [copy window layout_window_past]
    plant $folder ts33_lsup_cc_1
    build $folder ts33_lsup_cc_1
} -result {1 {} {layout error in ts33_lsup_cc_1: LV window 0.425 0.86 2.30 3.50 is nearer than 0.43 um to a side
ts33_lsup_cc_1: no views from layout/cells/ts33_lsup_cc_1.tcl (Magic exit 1, an error in its log, no GDS, no LEF), see build/log/ts33_lsup_cc_1.magic.log}}

test rule-island {an LV island past its limit stops the build of the cell} -body {
    set folder [copy island layout_island_past]
    plant $folder ts33_lsup_cc_1
    build $folder ts33_lsup_cc_1
} -result {1 {} {layout error in ts33_lsup_cc_1: LV island from 0.305 to 2.265 is nearer than 0.31 um to a side
ts33_lsup_cc_1: no views from layout/cells/ts33_lsup_cc_1.tcl (Magic exit 1, an error in its log, no GDS, no LEF), see build/log/ts33_lsup_cc_1.magic.log}}

test rule-log {an error that Magic only logs stops the build} -body {
    set folder [copy unknown_layer layout_unknown_layer]
    plant $folder ts33_inv_1
    build $folder ts33_inv_1
} -result {1 {} {Unrecognized layer: nosuchlayer
    errors
ts33_inv_1: no views from layout/cells/ts33_inv_1.tcl (an error in its log), see build/log/ts33_inv_1.magic.log}}

test rule-no-lef {a GDS without its LEF stops the build and is removed} -body {
    set folder [copy no_lef layout_no_lef]
    plant $folder ts33_inv_1
    build $folder ts33_inv_1
} -result {1 {} {ts33_inv_1: no views from layout/cells/ts33_inv_1.tcl (no LEF), see build/log/ts33_inv_1.magic.log}}

test rule-pin-poly {a pin left on gate poly alone stops the build, naming the cell and the pin} -body {
    set folder [copy pin_poly layout_pin_poly]
    plant $folder ts33_inv_1
    build $folder ts33_inv_1
} -result {1 {} {layout error in ts33_inv_1: build/lef/ts33_inv_1.lef.magic: a port of pin A of ts33_inv_1 has no routing-layer geometry
ts33_inv_1: no views from layout/cells/ts33_inv_1.tcl (Magic exit 1, an error in its log, no LEF), see build/log/ts33_inv_1.magic.log}}

test rule-no-kit {a PDK_ROOT without the kit stops the build before Magic runs} -body {
    set folder [copy no_kit]
    plant $folder ts33_inv_1
    set absent [file join $scratch absent]
    lassign [build $folder ts33_inv_1 PDK_ROOT=$absent] failed left lines
    list $failed $left [string map [list $absent PDK_ROOT] $lines] [file exists [file join $folder build log ts33_inv_1.magic.log]]
} -result {1 {} {ts33_inv_1: no Magic setup PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc, so PDK_ROOT is unset or wrong} 0}

test rule-wrong-tech {a Magic setup that loads another technology stops the build} -body {
    set folder [copy wrong_tech]
    plant $folder ts33_inv_1
    set kit [file join $scratch nokit]
    set setup [file join $kit ihp-sg13g2 libs.tech magic]
    file mkdir $setup
    file copy [file join $cases nokit.magicrc] [file join $setup ihp-sg13g2.magicrc]
    build $folder ts33_inv_1 PDK_ROOT=$kit
} -match glob -result {1 {} {layout error in ts33_inv_1: Magic loaded technology minimum from *minimum.tech, not *nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech
ts33_inv_1: no views from layout/cells/ts33_inv_1.tcl (Magic exit 1, an error in its log, no GDS, no LEF), see build/log/ts33_inv_1.magic.log}}

cleanupTests
