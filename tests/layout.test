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

# GDS of our own, in 1 nm units: boxes {layer datatype x1 y1 x2 y2} and
# texts {layer datatype x y} in microns

proc record {type datatype {data ""}} {
    return [binary format Scc [expr {4 + [string length $data]}] $type $datatype]$data
}

proc element {shape} {
    set layer [binary format S [lindex $shape 0]]
    set purpose [binary format S [lindex $shape 1]]
    set nm [lmap value [lrange $shape 2 end] {expr {round($value * 1000)}}]
    if {[llength $nm] == 2} {
        return [join [list [record 0x0C 0] [record 0x0D 2 $layer] [record 0x16 2 $purpose] \
            [record 0x10 3 [binary format I* $nm]] [record 0x19 6 "TX"] [record 0x11 0]] ""]
    }
    lassign $nm x1 y1 x2 y2
    set points [binary format I* [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]
    return [join [list [record 0x08 0] [record 0x0D 2 $layer] [record 0x0E 2 $purpose] \
        [record 0x10 3 $points] [record 0x11 0]] ""]
}

# The UNITS bytes are those that Magic writes (0.001 um and 1e-9 m)
set units [binary format H* 3e4189374bc6a7f03944b82fa09b5a54]

proc gds {name shapes {tail ""}} {
    set data [record 0x00 2 [binary format S 600]][record 0x01 2 [binary format x24]]
    append data [record 0x02 6 "CASE"] [record 0x03 5 $::units]
    append data [record 0x05 2 [binary format x24]] [record 0x06 6 "CELL"]
    foreach shape $shapes {
        append data [element $shape]
    }
    if {$tail eq ""} {
        set tail [record 0x07 0][record 0x04 0]
    }
    append data $tail
    set path [file join $::scratch $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

set names {1/0 Activ.drawing 8/0 Metal1.drawing 8/25 Metal1.text 14/0 pSD.drawing}

# the four-site box of ts33_inv_1
proc extents {name shapes} {
    set ts33::width 1.92
    ts33::check_extents [gds $name $shapes] $::names
}

set rails {{8 0 0 -0.22 1.92 0.22} {8 0 0 7.34 1.92 7.78} {8 25 0.96 0}}

test gds-real {Magic's UNITS bytes read as 0.001 and 1e-9} -body {
    list [ts33::gds_real [string range $units 0 7]] [ts33::gds_real [string range $units 8 15]]
} -result {0.001 1e-9}

test extents-read {boxes merge per layer and datatype, texts count as points} -body {
    lassign [ts33::gds_extents [gds read [list {14 0 0.5 1.0 0.9 2.0} {14 0 0.2 1.5 0.6 3.0} {8 25 0.96 0}]]] per_micron layers
    list [format %.6f $per_micron] $layers
} -result {1000.000000 {14/0 {200 1000 900 3000} 8/25 {960 0 960 0}}}

test extents-inside {layers on the box and Metal1 rails half a rail past it pass} -body {
    extents inside [list {14 0 0 0 1.92 7.56} {*}$rails]
} -result {}

test extents-left {pSD 1 nm past the left side stops the cell} -body {
    extents left [list {14 0 -0.001 0 1.92 7.56} {*}$rails]
} -returnCodes error -result {left.gds reaches past the cell box 0 0 1.920 7.560: pSD.drawing 14/0 spans -0.001 0.000 1.920 7.560}

test extents-right {pSD 1 nm past the right side stops the cell} -body {
    extents right [list {14 0 0 0 1.921 7.56} {*}$rails]
} -returnCodes error -result {right.gds reaches past the cell box 0 0 1.920 7.560: pSD.drawing 14/0 spans 0.000 0.000 1.921 7.560}

test extents-bottom {pSD 1 nm below the bottom edge stops the cell} -body {
    extents bottom [list {14 0 0 -0.001 1.92 7.56} {*}$rails]
} -returnCodes error -result {bottom.gds reaches past the cell box 0 0 1.920 7.560: pSD.drawing 14/0 spans 0.000 -0.001 1.920 7.560}

test extents-top {pSD 1 nm above the top edge stops the cell} -body {
    extents top [list {14 0 0 0 1.92 7.561} {*}$rails]
} -returnCodes error -result {top.gds reaches past the cell box 0 0 1.920 7.560: pSD.drawing 14/0 spans 0.000 0.000 1.920 7.561}

test extents-rail-bottom {Metal1 1 nm below the VSS rail stops the cell} -body {
    extents rail_bottom [list {8 0 0.3 -0.221 0.6 0.5} {*}$rails]
} -returnCodes error -result {rail_bottom.gds reaches past the cell box 0 0 1.920 7.560: Metal1.drawing 8/0 spans 0.000 -0.221 1.920 7.780}

test extents-rail-top {Metal1 1 nm above the VDDH rail stops the cell} -body {
    extents rail_top [list {*}$rails {8 0 0.3 7.0 0.6 7.781}]
} -returnCodes error -result {rail_top.gds reaches past the cell box 0 0 1.920 7.560: Metal1.drawing 8/0 spans 0.000 -0.220 1.920 7.781}

test extents-rail-side {a Metal1 rail 1 nm past the right side stops the cell} -body {
    extents rail_side {{8 0 0 -0.22 1.921 0.22}}
} -returnCodes error -result {rail_side.gds reaches past the cell box 0 0 1.920 7.560: Metal1.drawing 8/0 spans 0.000 -0.220 1.921 0.220}

test extents-text {a Metal1 text 1 nm past the right side stops the cell} -body {
    extents text {{8 25 1.921 0}}
} -returnCodes error -result {text.gds reaches past the cell box 0 0 1.920 7.560: Metal1.text 8/25 spans 1.921 0.000 1.921 0.000}

test extents-outside-first {a box past the side is found when it comes first on its layer} -body {
    extents outside_first {{1 0 1.5 0.6 2.0 1.6} {1 0 0.5 0.6 1.0 1.6}}
} -returnCodes error -result {outside_first.gds reaches past the cell box 0 0 1.920 7.560: Activ.drawing 1/0 spans 0.500 0.600 2.000 1.600}

test extents-outside-second {a box past the side is found when it comes second on its layer} -body {
    extents outside_second {{1 0 0.5 0.6 1.0 1.6} {1 0 1.5 0.6 2.0 1.6}}
} -returnCodes error -result {outside_second.gds reaches past the cell box 0 0 1.920 7.560: Activ.drawing 1/0 spans 0.500 0.600 2.000 1.600}

test extents-layers {every layer past the box is named, in the order of the file} -body {
    extents layers {{14 0 0 4.0 1.95 7.0} {1 0 -0.1 0.6 1.0 1.6}}
} -returnCodes error -result {layers.gds reaches past the cell box 0 0 1.920 7.560: pSD.drawing 14/0 spans 0.000 4.000 1.950 7.000; Activ.drawing 1/0 spans -0.100 0.600 1.000 1.600}

test extents-unnamed {a layer with no name is given by its numbers} -body {
    extents unnamed {{99 3 0 0 2.0 1.0}}
} -returnCodes error -result {unnamed.gds reaches past the cell box 0 0 1.920 7.560: layer 99/3 spans 0.000 0.000 2.000 1.000}

test extents-missing {a GDS that is not there stops the check} -body {
    ts33::check_extents [file join $scratch absent.gds] $names
} -returnCodes error -match glob -result {couldn't open "*absent.gds": no such file or directory}

test extents-truncated {a GDS cut short stops the check} -body {
    set path [gds truncated {{14 0 0 0 1.0 1.0}}]
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-20]
    close $channel
    ts33::check_extents $path $names
} -returnCodes error -match glob -result {*truncated.gds has a record of 44 bytes at byte *}

test extents-no-endlib {a GDS without ENDLIB stops the check} -body {
    ts33::check_extents [gds no_endlib {{14 0 0 0 1.0 1.0}} [record 0x07 0]] $names
} -returnCodes error -match glob -result {*no_endlib.gds ends at byte * without ENDLIB}

test extents-empty-record {a record of no length stops the check} -body {
    ts33::check_extents [gds empty_record {} [binary format Scc 0 0 0]] $names
} -returnCodes error -match glob -result {*empty_record.gds has a record of 0 bytes at byte *}

test extents-reference {a placed cell stops the check, which reads flat cells only} -body {
    ts33::check_extents [gds reference {} [record 0x0A 0][record 0x12 6 "SUB0"][record 0x10 3 [binary format I2 {0 0}]][record 0x11 0][record 0x07 0][record 0x04 0]] $names
} -returnCodes error -match glob -result {*reference.gds holds a SREF, which the check does not read}

test extents-path {a path stops the check} -body {
    ts33::check_extents [gds path {} [record 0x09 0][record 0x04 0]] $names
} -returnCodes error -match glob -result {*path.gds holds a PATH, which the check does not read}

test extents-no-layer {an element without a layer stops the check} -body {
    ts33::check_extents [gds no_layer {} [record 0x08 0][record 0x0E 2 [binary format S 0]][record 0x10 3 [binary format I4 {0 0 1 1}]][record 0x11 0][record 0x04 0]] $names
} -returnCodes error -match glob -result {*no_layer.gds has an element without UNITS, layer, datatype or points before byte *}

test names-kit {the kit's layer file names the layers of a cell} -body {
    set kit [ts33::layer_names [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]]
    lmap key {1/0 8/0 8/2 8/25 14/0 31/0 44/0 189/4} {dict get $kit $key}
} -result {Activ.drawing Metal1.drawing Metal1.pin Metal1.text pSD.drawing NWell.drawing ThickGateOx.drawing prBoundary.boundary}

test names-missing {a layer file that is not there stops the build} -body {
    ts33::layer_names [file join $scratch absent.lyp]
} -returnCodes error -match glob -result {couldn't open "*absent.lyp": no such file or directory}

test names-garbled {a layer file that names no layer stops the build} -body {
    set path [file join $scratch garbled.lyp]
    set channel [open $path w]
    puts $channel "<layer-properties><properties><name>Metal1</name></properties>"
    close $channel
    ts33::layer_names $path
} -returnCodes error -match glob -result {*garbled.lyp names no layers}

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
test rule-good {a good cell builds, and its LEF is the committed one} -body {
    set folder [copy unknown_error_free]
    plant $folder ts33_inv_1
    lassign [build $folder ts33_inv_1] failed left lines
    set channel [open [file join $folder build lef ts33_inv_1.lef]]
    set built [read $channel]
    close $channel
    set channel [open [file join $root lef ts33_inv_1.lef]]
    set committed [read $channel]
    close $channel
    list $failed $left $lines [expr {$built eq $committed}]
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
} -result {1 {} {layout error in ts33_inv_1: ts33_inv_1.gds reaches past the cell box 0 0 1.920 7.560: Activ.drawing 1/0 spans 0.485 0.600 5.565 6.820; GatPoly.drawing 5/0 spans 0.330 0.420 5.225 7.000; ThickGateOx.drawing 44/0 spans 0.000 0.000 5.835 7.560; Cont.drawing 6/0 spans 0.400 0.680 5.495 6.750; Metal1.drawing 8/0 spans 0.000 -0.220 5.545 7.780
ts33_inv_1: no views from layout/cells/ts33_inv_1.tcl (Magic exit 1, an error in its log, no GDS, no LEF), see build/log/ts33_inv_1.magic.log}}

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
