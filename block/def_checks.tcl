# Checks of a routed ts33 block, read through OpenROAD's database:
# BLOCK=ODB, or BLOCK=DEF LEFS='TECH_LEF LEF...', openroad -exit -no_init -no_splash block/def_checks.tcl

namespace eval defcheck {
    variable chips 0
    variable tap ts33_tap
    variable fill ts33_fill_*
    variable limit 18.0
    variable layer Metal2
    variable rail_bottom 3.56
    variable rail_top 4.00
}

# Runs a read with OpenROAD's log held back. When the read fails, the first
# error line of the log, which names the line or the cell, is the message.
proc defcheck::quiet {kind path script} {
    utl::redirectStringBegin
    set failed [catch {uplevel 1 $script} result]
    set log [utl::redirectStringEnd]
    if {!$failed} {
        return $result
    }
    foreach line [split $log \n] {
        if {[regexp {^\[(?:WARNING|ERROR) [A-Z]+-\d+\] (.*)$} $line -> detail]
                && [string match -nocase *error* $detail]} {
            regsub -nocase {^error: } $detail {} detail
            error "$kind $path: $detail"
        }
    }
    error "$kind $path: OpenROAD cannot read it ($result)"
}

proc defcheck::read_lefs {lefs} {
    foreach lef $lefs {
        if {![file isfile $lef]} {
            error "LEF $lef does not exist"
        }
        quiet LEF $lef {read_lef $lef}
    }
}

proc defcheck::kind {path} {
    expr {[file extension $path] eq ".odb" ? "ODB" : "DEF"}
}

# A DEF goes into a chip of its own in OpenROAD's database, on the LEFs read
# before, so that one OpenROAD can check many blocks. An .odb holds its own
# LEFs and goes into a database of its own.
proc defcheck::open_block {path} {
    variable chips
    if {![file isfile $path]} {
        error "[kind $path] $path does not exist"
    }

    # database
    if {[kind $path] eq "ODB"} {
        set db [odb::dbDatabase_create]
        if {[catch {odb::read_db $db $path} message]} {
            odb::dbDatabase_destroy $db
            error "ODB $path: $message"
        }
        if {[$db getChip] eq "NULL" || [[$db getChip] getBlock] eq "NULL"} {
            odb::dbDatabase_destroy $db
            error "ODB $path: OpenROAD read no block from it"
        }
        return [[$db getChip] getBlock]
    }

    # DEF
    if {![ord::db_has_tech]} {
        error "DEF $path: no technology LEF was read"
    }
    set db [ord::get_db]
    set chip [odb::dbChip_create $db [$db getTech] block[incr chips]]
    quiet DEF $path {read_def -chip block$chips $path}
    set block [$chip getBlock]
    if {$block eq "NULL"} {
        error "DEF $path: OpenROAD read no block from it"
    }

    # read_def takes any count in the COMPONENTS line, and takes 100 units a
    # micron when there is no UNITS line
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*UNITS\s+DISTANCE\s+MICRONS\s} $text]} {
        error "DEF $path: no UNITS DISTANCE MICRONS"
    }
    set listed [llength [$block getInsts]]
    if {[regexp -line {^\s*COMPONENTS\s+(\d+)\s*;} $text -> expected] && $expected != $listed} {
        error "DEF $path: COMPONENTS says $expected, but $listed are listed"
    }
    return $block
}

# Rows, cells and VDDL wires of the block, in database units. A row is
# {name y left right}, a cell {name master y start end}.
proc defcheck::read_block {block} {
    variable layer
    set rows {}
    foreach row [$block getRows] {
        if {[$row getDirection] ne "HORIZONTAL"} {
            error "row [$row getName] is vertical"
        }
        lassign [$row getOrigin] x y
        lappend rows [list [$row getName] $y $x [expr {$x + [$row getSiteCount] * [$row getSpacing]}]]
    }
    if {[llength $rows] == 0} {
        error "no ROW"
    }

    set cells {}
    foreach inst [$block getInsts] {
        set name [$inst getName]
        set status [$inst getPlacementStatus]
        if {$status ni {PLACED LOCKED FIRM}} {
            error "component $name is $status, not PLACED or FIXED"
        }
        if {[$inst getOrient] ni {R0 R180 MX MY}} {
            error "component $name is rotated ([$inst getOrient]), so its width is not its master's"
        }
        set box [$inst getBBox]
        lappend cells [list $name [[$inst getMaster] getName] [$box yMin] [$box xMin] [$box xMax]]
    }

    set net [$block findNet VDDL]
    set stripes {}
    if {$net ne "NULL"} {
        foreach wire [$net getSWires] {
            foreach box [$wire getWires] {
                if {[$box isVia] || [[$box getTechLayer] getName] ne $layer} {
                    continue
                }
                if {[$box xMax] > [$box xMin] && [$box yMax] > [$box yMin]} {
                    lappend stripes [list [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
                }
            }
        }
    }
    return [dict create units [expr {double([$block getDbUnitsPerMicron])}] rows $rows \
        cells $cells vddl [expr {$net ne "NULL"}] stripes $stripes]
}

# The block at path, with errors that name it. An .odb's own database is
# dropped once it is read.
proc defcheck::load {path} {
    set block [open_block $path]
    set db [$block getDb]
    set failed [catch {read_block $block} result]
    if {$db ne [ord::get_db]} {
        odb::dbDatabase_destroy $db
    }
    if {$failed} {
        error "[kind $path] $path: $result"
    }
    return $result
}

proc defcheck::vddl_reach {layout} {
    variable rail_bottom
    variable rail_top
    set units [dict get $layout units]
    set failures {}
    foreach row [dict get $layout rows] {
        lassign $row name y left right

        # cells end to end
        set cells {}
        foreach cell [dict get $layout cells] {
            lassign $cell cell - cell_y start end
            if {$cell_y == $y && $end > $left && $start < $right} {
                lappend cells [list $start $end $cell]
            }
        }
        set edge $left
        set problem ""
        foreach cell [lsort -integer -index 0 $cells] {
            lassign $cell start end cell
            if {$start > $edge} {
                set problem [format "gap from %.2f to %.2f um" [expr {$edge / $units}] [expr {$start / $units}]]
                break
            }
            if {$start < $edge} {
                set problem [format "%s overlaps its left neighbour by %.2f um" $cell [expr {($edge - $start) / $units}]]
                break
            }
            set edge $end
        }
        if {$problem eq "" && $edge < $right} {
            set problem [format "gap from %.2f to %.2f um" [expr {$edge / $units}] [expr {$right / $units}]]
        } elseif {$problem eq "" && $edge > $right} {
            set problem [format "cells run %.2f um past the row end" [expr {($edge - $right) / $units}]]
        }
        if {$problem ne ""} {
            lappend failures [list $name $problem]
        }

        # A stripe must reach the rail at both ends, over the row's first and
        # last cells, or over its edges when it holds none.
        if {![dict get $layout vddl]} {
            lappend failures [list $name "no special net VDDL"]
            continue
        }
        set bottom [expr {$y + round($rail_bottom * $units)}]
        set top [expr {$y + round($rail_top * $units)}]
        set first [list $left [expr {$left + 1}]]
        set last [list [expr {$right - 1}] $right]
        if {[llength $cells] > 0} {
            set first [lrange [lindex [lsort -integer -index 0 $cells] 0] 0 1]
            set last [lrange [lindex [lsort -integer -index 1 $cells] end] 0 1]
        }
        set missing {}
        foreach side {left right} span [list $first $last] {
            lassign $span low high
            set reached 0
            foreach box [dict get $layout stripes] {
                lassign $box x1 y1 x2 y2
                if {$x1 < $high && $x2 > $low && $y1 < $top && $y2 > $bottom} {
                    set reached 1
                    break
                }
            }
            if {!$reached} {
                lappend missing $side
            }
        }
        if {[llength $missing] == 2} {
            lappend failures [list $name "no VDDL Metal2 stripe over the rail at either end"]
        } elseif {[llength $missing] == 1} {
            lappend failures [list $name "no VDDL Metal2 stripe over the rail at its $missing end"]
        }
    }
    return $failures
}

proc defcheck::tap_distance {layout limit} {
    variable tap
    set units [dict get $layout units]
    set taps [dict create]
    foreach cell [dict get $layout cells] {
        lassign $cell - master y start end
        if {$master eq $tap} {
            dict lappend taps $y [list $start $end]
        }
    }
    dict for {y row} $taps {
        dict set taps $y [lsort -integer -index 0 $row]
    }

    set worst 0.0
    set worst_cell ""
    set far {}
    foreach cell [dict get $layout cells] {
        lassign $cell name master y start end
        if {$master eq $tap} {
            continue
        }
        if {![dict exists $taps $y]} {
            set distance Inf
        } else {
            # The distance to the nearest tap peaks at the cell's ends or
            # halfway across a space between two taps.
            set row [dict get $taps $y]
            set probes [list $start $end]
            set reach [lindex $row 0 1]
            foreach next [lrange $row 1 end] {
                set middle [expr {($reach + [lindex $next 0]) / 2.0}]
                if {$middle > $start && $middle < $end} {
                    lappend probes $middle
                }
                set reach [expr {max($reach, [lindex $next 1])}]
            }
            set distance 0
            foreach probe $probes {
                set nearest [tcl::mathfunc::min {*}[lmap box $row {
                    lassign $box low high
                    expr {max($low - $probe, $probe - $high, 0)}
                }]]
                set distance [expr {max($distance, $nearest)}]
            }
            set distance [expr {$distance / $units}]
        }
        if {$worst_cell eq "" || $distance > $worst} {
            set worst $distance
            set worst_cell $name
        }
        if {$distance > $limit} {
            lappend far [list $name $distance]
        }
    }
    return [list $worst $worst_cell $far]
}

# Cells that are neither taps nor fill
proc defcheck::logic {layout} {
    variable tap
    variable fill
    set count 0
    foreach cell [dict get $layout cells] {
        set master [lindex $cell 1]
        if {$master ne $tap && ![string match $fill $master]} {
            incr count
        }
    }
    return $count
}

# Both checks on the block at path, as {status lines}
proc defcheck::check {path {lefs {}}} {
    variable limit
    if {[catch {
        if {[llength $lefs] > 0 && [kind $path] eq "ODB"} {
            error "ODB $path holds its own LEFs, so it is read without LEFS"
        }
        read_lefs $lefs
        load $path
    } layout]} {
        return [list 1 [list "vddl_reach    cannot run: $layout" "tap_distance  cannot run: $layout"]]
    }
    set status 0
    set lines {}

    # VDDL rails
    set rows [llength [dict get $layout rows]]
    if {[catch {vddl_reach $layout} failures]} {
        lappend lines "vddl_reach    cannot run: $failures"
        set status 1
    } elseif {[llength $failures] == 0} {
        lappend lines "vddl_reach    pass  $rows of $rows rows whole and reached by a stripe at both ends"
    } else {
        set failing [llength [lsort -unique [lmap failure $failures {lindex $failure 0}]]]
        lappend lines "vddl_reach    FAIL  $failing of $rows rows broken or not reached, first [join [lindex $failures 0] {: }]"
        set status 1
    }

    # tap distance
    if {[logic $layout] == 0} {
        lappend lines "tap_distance  FAIL  no cell other than ts33_tap and fill in the block"
        set status 1
    } elseif {[catch {tap_distance $layout $limit} result]} {
        lappend lines "tap_distance  cannot run: $result"
        set status 1
    } else {
        lassign $result worst cell far
        if {$worst != Inf} {
            set worst [format %.2f $worst]
        }
        set figure "worst $worst um at $cell, limit $limit um"
        if {[llength $far] == 0} {
            lappend lines "tap_distance  pass  $figure"
        } else {
            lappend lines "tap_distance  FAIL  $figure, [llength $far] past it"
            set status 1
        }
    }
    return [list $status $lines]
}

# The tests source this file to run many blocks in one OpenROAD.
if {![info exists defcheck::sourced]} {
    if {![info exists env(BLOCK)]} {
        puts stderr "usage: BLOCK=ODB, or BLOCK=DEF LEFS='TECH_LEF LEF...', openroad -exit -no_init -no_splash block/def_checks.tcl"
        exit 1
    }
    set lefs [expr {[info exists env(LEFS)] ? $env(LEFS) : ""}]
    lassign [defcheck::check $env(BLOCK) $lefs] status lines
    puts [join $lines \n]
    exit $status
}
