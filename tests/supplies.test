# block::supplies over core widths and row counts, and block::check_vddl_stripes on edited blocks
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root block supplies.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test supplies]
file delete -force $scratch
file mkdir $scratch
set tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
set lefs [list $tech [file join $root lef ts33.lef]]

# A design with the three supplies and no cells, so that each test can lay
# out a floorplan of its own
set channel [open [file join $scratch supplies.v] w]
puts $channel "module supplies (VDDH, VDDL, VSS);\n  inout VDDH;\n  inout VDDL;\n  inout VSS;\nendmodule"
close $channel

# Tests whose body runs in OpenROAD. One OpenROAD runs every body in turn,
# and each test is judged by its own body's outcome.
set remote {}
proc remote_test {name description body args} {
    lappend ::remote [list $name $description $body $args]
}

# core widths 38.40 to 134.40 um, 80 to 280 sites
set widths [lmap sites [lsearch -all [lrepeat 281 x] x] {
    if {$sites < 80} {
        continue
    }
    format %.2f [expr {$sites * 0.48}]
}]

# sweeps

remote_test supplies-widths {both VDDL stripes are built at each of 201 core widths, seven rows high} {
    sweep $widths 7
} -result {}

remote_test supplies-rows {both VDDL stripes are built one, three and twelve rows high, at every third width} {
    concat {*}[lmap rows {1 3 12} {sweep [lmap {width - -} $widths {set width}] $rows}]
} -result {}

remote_test supplies-flow-width {at the flow's core, the Metal4 stripes lie 7.2 um apart, VDDH and VSS by turns, off the end-cap columns} {
    floorplan 57.60 7
    block::supplies
    stripes Metal4
} -result {{VDDH 10060 11060} {VSS 17260 18260} {VDDH 24460 25460} {VSS 31660 32660} {VDDH 38860 39860} {VSS 46060 47060} {VDDH 53260 54260} {VSS 60460 61460}}

remote_test supplies-metal5 {at the flow's core, every supply has Metal5 stripes 1.0 um wide, 3.36 um apart by turns} {
    floorplan 57.60 7
    block::supplies
    stripes Metal5
} -result {{VDDH 7900 8900} {VSS 11260 12260} {VDDL 14620 15620} {VDDH 17980 18980} {VSS 21340 22340} {VDDL 24700 25700} {VDDH 28060 29060} {VSS 31420 32420} {VDDL 34780 35780} {VDDH 38140 39140} {VSS 41500 42500} {VDDL 44860 45860} {VDDH 48220 49220} {VSS 51580 52580} {VDDL 54940 55940} {VDDH 58300 59300}}

remote_test supplies-narrowest {the narrowest core with room for two Metal4 stripes between the end caps gets both VDDL stripes} {
    floorplan 8.16 1
    block::supplies
    block::check_vddl_stripes
    stripes Metal4
} -result {{VDDH 9100 10100} {VSS 11500 12500}}

remote_test supplies-too-narrow {a core one site narrower is an error that leaves no special wires} {
    floorplan 7.68 1
    list [catch block::supplies message] $message [wired]
} -result {1 {core 7.68 um wide: no room for two Metal4 stripes between the end-cap columns} {}}

remote_test supplies-no-end-caps {a floorplan without end caps is an error naming the row and end, and leaves no special wires} {
    floorplan 69.60 7 0
    list [catch block::supplies message] $message [wired]
} -result {1 {core 69.60 um wide: row ROW_0 has no ts33_tap end cap at its left end} {}}

# stripe spread

remote_test spread-distance {stripes that fit at the given distance keep it} {
    block::spread 0 14400 7200 2000 480 2
} -result {0 7200 3}

remote_test spread-centred {the stripes are centred between their limits, on the grid} {
    block::spread 1000 17000 7200 2000 480 2
} -result {1920 7200 3}

remote_test spread-closer {too few stripes at the given distance come closer together} {
    block::spread 0 4800 7200 2000 480 3
} -result {0 2400 3}

remote_test spread-closest {stripes that would come closer than the closest distance do not fit} {
    block::spread 0 4320 7200 2000 480 3
} -result {}

remote_test spread-reversed {limits in the wrong order leave no room} {
    block::spread 5000 4000 7200 2000 480 2
} -result {}

# stripe check

remote_test check-both {the block at 69.60 um has both stripes, whole and joined to Metal5} {
    floorplan 69.60 7
    block::supplies
    list [block::check_vddl_stripes] [lmap box [stripes Metal2] {lrange $box 1 end}]
} -result {{} {{7460 7900} {75140 75580}}}

remote_test check-left-first {both stripes listed left first pass} {
    restripe left right
    block::check_vddl_stripes
} -result {}

remote_test check-right-first {both stripes listed right first pass} {
    restripe right left
    block::check_vddl_stripes
} -result {}

remote_test check-left-only {a stripe over the left end caps only is an error naming the right end} {
    restripe left
    block::check_vddl_stripes
} -returnCodes error -result {core 69.60 um wide: no Metal2 VDDL stripe over the right end-cap column}

remote_test check-right-only {a stripe over the right end caps only is an error naming the left end} {
    restripe right
    block::check_vddl_stripes
} -returnCodes error -result {core 69.60 um wide: no Metal2 VDDL stripe over the left end-cap column}

remote_test check-neither {no Metal2 stripe is an error naming both ends} {
    restripe
    block::check_vddl_stripes
} -returnCodes error -result {core 69.60 um wide: no Metal2 VDDL stripe over the left end-cap column; no Metal2 VDDL stripe over the right end-cap column}

remote_test check-top-rail {a stripe that ends at the top of the top row's rail passes} {
    restripe {left 0 56920} right
    block::check_vddl_stripes
} -result {}

remote_test check-top-short {a stripe that ends 0.01 um below the top of the top row's rail misses that row} {
    restripe {left 0 56910} right
    block::check_vddl_stripes
} -returnCodes error -result {core 69.60 um wide: the Metal2 VDDL stripe over the left end-cap column misses the rail of row ROW_6}

remote_test check-bottom-rail {a stripe that starts at the bottom of the bottom row's rail passes} {
    restripe left {right 11120 68040}
    block::check_vddl_stripes
} -result {}

remote_test check-bottom-short {a stripe that starts 0.01 um above the bottom of the bottom row's rail misses that row} {
    restripe left {right 11130 68040}
    block::check_vddl_stripes
} -returnCodes error -result {core 69.60 um wide: the Metal2 VDDL stripe over the right end-cap column misses the rail of row ROW_0}

remote_test check-short-first {a short stripe listed before a whole one on the same column passes} {
    restripe left {right 11130 68040} right
    block::check_vddl_stripes
} -result {}

remote_test check-short-second {a short stripe listed after a whole one on the same column passes} {
    restripe left right {right 11130 68040}
    block::check_vddl_stripes
} -result {}

remote_test check-one-stack {a stripe joined to Metal5 by one via stack passes} {
    restripe left right
    unvia 75140 75580 1
    block::check_vddl_stripes
} -result {}

remote_test check-no-vias {a stripe with no via stack to Metal5 is an error naming its end} {
    restripe left right
    unvia 75140 75580 0
    block::check_vddl_stripes
} -returnCodes error -result {core 69.60 um wide: the Metal2 VDDL stripe over the right end-cap column has no vias to Metal5 VDDL}

remote_test check-no-end-cap {a row without its right end cap is an error naming the row} {
    floorplan 69.60 7
    block::supplies
    set block [ord::get_db_block]
    set y [lindex [lmap row [$block getRows] {
        if {[$row getName] ne "ROW_3"} {
            continue
        }
        lindex [$row getOrigin] 1
    }] 0]
    foreach inst [$block getInsts] {
        set box [$inst getBBox]
        if {[$box yMin] == $y && [$box xMax] == [[$block getCoreArea] xMax]} {
            odb::dbInst_destroy $inst
        }
    }
    block::check_vddl_stripes
} -returnCodes error -result {core 69.60 um wide: row ROW_3 has no ts33_tap end cap at its right end}

remote_test check-one-end {the flow of b11ee34 at 69.60 um has no stripe over the right end caps} {
    block::check_vddl_stripes [def_block $cases/vddl_one_end.def]
} -returnCodes error -result {core 69.60 um wide: no Metal2 VDDL stripe over the right end-cap column}

remote_test check-no-vddl {a block without a VDDL net is an error} {
    block::check_vddl_stripes [def_block $cases/vddl_none.def]
} -returnCodes error -result {core 5.76 um wide: no net VDDL}

remote_test check-no-rows {a block without rows is an error} {
    set chip [odb::dbChip_create [ord::get_db] [ord::get_db_tech] rowless]
    block::check_vddl_stripes [odb::dbBlock_create $chip rowless]
} -returnCodes error -result {core 0.00 um wide: no rows}

# one OpenROAD for every remote test
set results [file join $scratch results.tcl]
set channel [open [file join $scratch remote.tcl] w]
foreach name {script cases scratch lefs results widths} {
    puts $channel [list set $name [set $name]]
}
puts $channel [list set bodies [lmap entry $remote {lrange $entry 0 2}]]
puts $channel {
    set_thread_count 1
    foreach lef $lefs {
        read_lef $lef
    }
    read_verilog [file join $scratch supplies.v]
    link_design supplies
    source $script

    # Names and boxes of the special wires of every net
    proc wired {} {
        set wired {}
        foreach net [[ord::get_db_block] getNets] {
            foreach wire [$net getSWires] {
                foreach box [$wire getWires] {
                    lappend wired [list [$net getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                }
            }
        }
        return $wired
    }

    # A floorplan with the flow's margins and tap distance, after the last
    # one's supplies, cells and rows are gone
    proc floorplan {width rows {caps 1}} {
        set block [ord::get_db_block]
        if {[llength [wired]] > 0} {
            pdngen -ripup
        }
        pdngen -reset
        tapcell_ripup -tap_prefix TAP_ -endcap_prefix PHY_
        foreach row [$block getRows] {
            odb::dbRow_destroy $row
        }
        if {[llength [wired]] > 0 || [llength [$block getInsts]] > 0} {
            error "the floorplan before $width um was not cleared"
        }
        set height [expr {$rows * 7.56}]
        initialize_floorplan -site ts33_site \
            -die_area [list 0 0 [expr {$width + 13.44}] [expr {$height + 15.12}]] \
            -core_area [list 6.72 7.56 [expr {$width + 6.72}] [expr {$height + 7.56}]]
        make_tracks
        if {$caps} {
            tapcell -distance 18.0 -tapcell_master ts33_tap -endcap_master ts33_tap
        }
    }

    # Each width whose supplies fail, with the message
    proc sweep {widths rows} {
        set failures {}
        foreach width $widths {
            floorplan $width $rows
            if {[catch {block::supplies; block::check_vddl_stripes} message]} {
                lappend failures [list $width $rows $message]
            }
        }
        return $failures
    }

    # Stripes on layer, not via pads, as {net xMin xMax} or {net yMin yMax}
    proc stripes {layer} {
        set stripes {}
        foreach net [[ord::get_db_block] getNets] {
            foreach wire [$net getSWires] {
                foreach box [$wire getWires] {
                    if {[$box isVia] || [[$box getTechLayer] getName] ne $layer} {
                        continue
                    }
                    if {$layer eq "Metal5"} {
                        lappend stripes [list [$net getName] [$box yMin] [$box yMax]]
                    } elseif {[$box xMax] - [$box xMin] > 300} {
                        lappend stripes [list [$net getName] [$box xMin] [$box xMax]]
                    }
                }
            }
        }
        lsort -integer -index 1 $stripes
    }

    # A new block at 69.60 um whose VDDL Metal2 stripes are replaced, in the
    # order given, by whole left or right stripes, or by {side bottom top}
    proc restripe {args} {
        floorplan 69.60 7
        block::supplies
        set block [ord::get_db_block]
        set layer [[ord::get_db_tech] findLayer Metal2]
        set wire [lindex [[$block findNet VDDL] getSWires] 0]
        foreach box [$wire getWires] {
            if {![$box isVia] && [$box getTechLayer] eq $layer} {
                odb::dbSBox_destroy $box
            }
        }
        foreach stripe $args {
            lassign $stripe side bottom top
            if {$bottom eq ""} {
                set bottom 0
                set top 68040
            }
            set x [dict get {left 7460 right 75140} $side]
            odb::dbSBox_create $wire $layer $x $bottom [expr {$x + 440}] $top STRIPE
        }
    }

    # The VDDL via stacks between x1 and x2 removed, all but the kept topmost
    proc unvia {x1 x2 kept} {
        set wire [lindex [[[ord::get_db_block] findNet VDDL] getSWires] 0]
        set vias [lmap box [$wire getWires] {
            if {![$box isVia] || [$box xMin] < $x1 || [$box xMax] > $x2} {
                continue
            }
            list $box [expr {[$box yMin] + [$box yMax]}]
        }]
        set stacks [lsort -integer -unique -decreasing [lmap via $vias {lindex $via 1}]]
        foreach via $vias {
            if {[lindex $via 1] ni [lrange $stacks 0 [expr {$kept - 1}]]} {
                odb::dbSBox_destroy [lindex $via 0]
            }
        }
    }

    # A DEF case in a chip of its own
    proc def_block {path} {
        set name chip[incr ::chips]
        set chip [odb::dbChip_create [ord::get_db] [ord::get_db_tech] $name]
        read_def -chip $name $path
        $chip getBlock
    }

    set channel [open $results w]
    foreach entry $bodies {
        lassign $entry name - body
        set code [catch $body result]
        puts $channel [list $name $code $result]
        flush $channel
    }
    close $channel
}
close $channel
catch {exec openroad -exit -no_init -no_splash [file join $scratch remote.tcl] 2>@1} remote_log
set outcomes [dict create]
if {[file exists $results]} {
    set channel [open $results]
    catch {
        foreach {name code result} [read $channel] {
            dict set outcomes $name [list $code $result]
        }
    }
    close $channel
}

proc outcome {name} {
    if {![dict exists $::outcomes $name]} {
        error "OpenROAD gave no outcome for $name: [string range $::remote_log end-2000 end]"
    }
    lassign [dict get $::outcomes $name] code result
    return -code $code $result
}

foreach entry $remote {
    lassign $entry name description - options
    test $name $description -body [list outcome $name] {*}$options
}

cleanupTests
