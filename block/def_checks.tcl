# Checks of a routed ts33 block: tclsh block/def_checks.tcl DEF LEF...

namespace eval defcheck {
    variable tap ts33_tap
    variable limit 18.0
    variable layer Metal2
    variable rail_bottom 3.56
    variable rail_top 4.00
    variable orients {N S E W FN FS FE FW}
    variable sections {PROPERTYDEFINITIONS VIAS STYLES NONDEFAULTRULES REGIONS COMPONENTS
        PINS PINPROPERTIES BLOCKAGES SLOTS FILLS SPECIALNETS NETS SCANCHAINS GROUPS}
}

proc defcheck::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc defcheck::lef_widths {paths} {
    set widths [dict create]
    foreach path $paths {
        set macro ""
        set number 0
        foreach line [split [read_text $path LEF] \n] {
            incr number
            set words [regexp -all -inline {[^\s;]+} [lindex [split $line #] 0]]
            switch -- [lindex $words 0] {
                MACRO {
                    set macro [lindex $words 1]
                    set width ""
                }
                SIZE {
                    if {$macro eq ""} {
                        continue
                    }
                    lassign $words - width by height
                    if {![string is double -strict $width] || $by ne "BY"} {
                        error "$path line $number: cannot read SIZE of $macro"
                    }
                }
                END {
                    if {$macro eq "" || [lindex $words 1] ne $macro} {
                        continue
                    }
                    if {$width eq ""} {
                        error "$path: macro $macro has no SIZE"
                    }
                    dict set widths $macro $width
                    set macro ""
                }
            }
        }
        if {$macro ne ""} {
            error "$path: macro $macro has no END"
        }
    }
    return $widths
}

# Statements of a DEF file as {line words}. They end at ";", except END lines,
# which have none and end after the section name.
proc defcheck::statements {path text} {
    set statements {}
    set words {}
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach word [regexp -all -inline {[^\s;]+|;} [lindex [split $line #] 0]] {
            if {[llength $words] == 0} {
                set start $number
            }
            if {$word eq ";"} {
                lappend statements [list $start $words]
                set words {}
                continue
            }
            lappend words $word
            if {[lindex $words 0] eq "END" && [llength $words] == 2} {
                lappend statements [list $start $words]
                set words {}
            }
        }
    }
    if {[llength $words] > 0} {
        error "$path line $start: statement has no ';'"
    }
    return $statements
}

proc defcheck::integers {args} {
    foreach value $args {
        if {![string is entier -strict $value]} {
            return 0
        }
    }
    return 1
}

proc defcheck::read_row {units words} {
    variable orients
    lassign $words - name site x y orient do sites by count step step_x step_y
    if {[llength $words] < 13 || ([llength $words] > 13 && [lindex $words 13] ne "+")
            || $do ne "DO" || $by ne "BY" || $step ne "STEP" || $orient ni $orients
            || ![integers $x $y $sites $count $step_x $step_y]
            || $sites < 1 || $count != 1 || $step_x <= 0 || $step_y != 0} {
        return ""
    }
    return [dict create name $name site $site x [expr {$x / $units}] y [expr {$y / $units}] \
        orient $orient sites $sites step [expr {$step_x / $units}]]
}

proc defcheck::read_component {units words} {
    variable orients
    lassign $words dash name master
    if {$dash ne "-" || [llength $words] < 3 || $master eq "+"
            || ([llength $words] > 3 && [lindex $words 3] ne "+")} {
        return ""
    }
    set component [dict create name $name master $master status UNPLACED]
    foreach index [lsearch -all -exact $words +] {
        set status [lindex $words $index+1]
        if {$status ni {PLACED FIXED COVER}} {
            continue
        }
        lassign [lrange $words $index+2 $index+6] open x y close orient
        if {$open ne "(" || $close ne ")" || ![integers $x $y] || $orient ni $orients} {
            return ""
        }
        dict set component status $status
        dict set component x [expr {$x / $units}]
        dict set component y [expr {$y / $units}]
        dict set component orient $orient
    }
    return $component
}

# Metal2 path segments of one special net as boxes. Ends are flush with the
# points, which is how OpenROAD writes its stripes and follow-pins.
proc defcheck::read_wiring {units words} {
    variable layer
    set boxes {}
    set count [llength $words]
    for {set index 2} {$index < $count} {incr index} {
        set word [lindex $words $index]
        if {!($word eq "NEW" || ($word in {ROUTED FIXED COVER}
                && [lindex $words $index-1] eq "+"))} {
            continue
        }
        set wire_layer [lindex $words $index+1]
        set width [lindex $words $index+2]
        if {![integers $width]} {
            error "cannot read the width of a $wire_layer wire"
        }
        set points {}
        set index [expr {$index + 3}]
        while {$index < $count} {
            set word [lindex $words $index]
            if {$word eq "+" && [lindex $words $index+1] in {SHAPE STYLE MASK}} {
                incr index 3
            } elseif {$word eq "("} {
                set close [lsearch -exact -start $index $words )]
                if {$close < 0} {
                    error "point without ')' in a $wire_layer wire"
                }
                lassign [lrange $words $index+1 $close-1] x y
                lassign [lindex $points end] last_x last_y
                if {$x eq "*"} {
                    set x $last_x
                }
                if {$y eq "*"} {
                    set y $last_y
                }
                if {![integers $x $y]} {
                    error "cannot read point ( [lrange $words $index+1 $close-1] ) in a $wire_layer wire"
                }
                lappend points [list $x $y]
                set index [expr {$close + 1}]
            } elseif {$word in {NEW +}} {
                break
            } else {
                incr index
            }
        }
        incr index -1
        if {$wire_layer ne $layer || $width == 0} {
            continue
        }

        set half [expr {$width / 2.0}]
        foreach start [lrange $points 0 end-1] end [lrange $points 1 end] {
            lassign $start x1 y1
            lassign $end x2 y2
            if {$x1 == $x2 && $y1 == $y2} {
                continue
            }
            if {$x1 == $x2} {
                set box [list [expr {$x1 - $half}] [expr {min($y1, $y2)}] \
                    [expr {$x1 + $half}] [expr {max($y1, $y2)}]]
            } elseif {$y1 == $y2} {
                set box [list [expr {min($x1, $x2)}] [expr {$y1 - $half}] \
                    [expr {max($x1, $x2)}] [expr {$y1 + $half}]]
            } else {
                error "diagonal $wire_layer segment ( $start ) ( $end )"
            }
            lappend boxes [lmap value $box {expr {$value / $units}}]
        }
    }
    return $boxes
}

proc defcheck::read_def {path} {
    variable sections
    set def [dict create path $path units "" die "" rows {} components {} vddl {}]
    set found {}
    set section ""
    foreach statement [statements $path [read_text $path DEF]] {
        lassign $statement line words
        set key [lindex $words 0]
        set where "$path line $line"

        # inside a section
        if {$section ne ""} {
            if {$key eq "END"} {
                if {[lindex $words 1] ne $section} {
                    error "$where: END [lindex $words 1] inside $section"
                }
                if {$section eq "COMPONENTS" && [llength [dict get $def components]] != $expected} {
                    error "$path: COMPONENTS says $expected, but [llength [dict get $def components]] are listed"
                }
                set section ""
            } elseif {$section eq "COMPONENTS"} {
                set component [read_component $units $words]
                if {$component eq ""} {
                    error "$where: cannot read component: [join $words]"
                }
                if {[dict get $component status] ni {PLACED FIXED}} {
                    error "$where: component [dict get $component name] is [dict get $component status], not PLACED or FIXED"
                }
                dict lappend def components $component
            } elseif {$section eq "SPECIALNETS" && $key eq "-" && [lindex $words 1] eq "VDDL"} {
                if {[catch {read_wiring $units $words} boxes]} {
                    error "$where: VDDL: $boxes"
                }
                dict set def vddl [concat [dict get $def vddl] $boxes]
            }
            continue
        }

        # header and sections
        if {($key in {ROW DIEAREA} || $key in $sections) && [dict get $def units] eq ""} {
            error "$where: $key before UNITS"
        }
        switch -- $key {
            UNITS {
                lassign $words - distance microns units
                if {$distance ne "DISTANCE" || $microns ne "MICRONS" || ![integers $units] || $units <= 0} {
                    error "$where: cannot read UNITS: [join $words]"
                }
                set units [expr {double($units)}]
                dict set def units $units
                lappend found UNITS
            }
            DIEAREA {
                set numbers [lsearch -all -inline -not -regexp [lrange $words 1 end] {^[()]$}]
                if {[llength $numbers] < 4 || [llength $numbers] % 2 || ![integers {*}$numbers]} {
                    error "$where: cannot read DIEAREA: [join $words]"
                }
                set xs [lmap {x y} $numbers {set x}]
                set ys [lmap {x y} $numbers {set y}]
                dict set def die [lmap value [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {expr {$value / $units}}]
            }
            ROW {
                set row [read_row $units $words]
                if {$row eq ""} {
                    error "$where: cannot read ROW: [join $words]"
                }
                dict lappend def rows $row
                lappend found ROW
            }
            default {
                if {$key in $sections} {
                    set section $key
                    set expected [lindex $words 1]
                    if {$key eq "COMPONENTS" && ![integers $expected]} {
                        error "$where: cannot read the count of COMPONENTS"
                    }
                    lappend found $key
                }
            }
        }
    }

    if {$section ne ""} {
        error "$path: $section has no END"
    }
    foreach key {UNITS ROW COMPONENTS SPECIALNETS} {
        if {$key ni $found} {
            error "$path: no $key"
        }
    }
    return $def
}

proc defcheck::dbu {def value} {
    expr {round($value * [dict get $def units])}
}

# Every component as {name master y start end} in database units
proc defcheck::spans {def widths} {
    set spans {}
    foreach component [dict get $def components] {
        dict with component {
            if {![dict exists $widths $master]} {
                error "component $name: master $master has no LEF"
            }
            if {$orient ni {N S FN FS}} {
                error "component $name is rotated ($orient), so its width is not the LEF's"
            }
            set start [dbu $def $x]
            lappend spans [list $name $master [dbu $def $y] $start \
                [expr {$start + [dbu $def [dict get $widths $master]]}]]
        }
    }
    return $spans
}

proc defcheck::vddl_reach {def widths} {
    variable rail_bottom
    variable rail_top
    set units [dict get $def units]
    set spans [spans $def $widths]
    set stripes [lmap box [dict get $def vddl] {lmap value $box {dbu $def $value}}]
    set failures {}
    foreach row [dict get $def rows] {
        set name [dict get $row name]
        set y [dbu $def [dict get $row y]]
        set left [dbu $def [dict get $row x]]
        set right [expr {$left + [dict get $row sites] * [dbu $def [dict get $row step]]}]

        # cells end to end
        set cells {}
        foreach span $spans {
            lassign $span cell - cell_y start end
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

        # stripe over the rail
        set bottom [expr {$y + [dbu $def $rail_bottom]}]
        set top [expr {$y + [dbu $def $rail_top]}]
        set reached 0
        foreach box $stripes {
            lassign $box x1 y1 x2 y2
            if {$x1 < $right && $x2 > $left && $y1 < $top && $y2 > $bottom} {
                set reached 1
                break
            }
        }
        if {!$reached} {
            lappend failures [list $name "no VDDL Metal2 stripe over the rail"]
        }
    }
    return $failures
}

proc defcheck::tap_distance {def widths limit} {
    variable tap
    set units [dict get $def units]
    set spans [spans $def $widths]
    set taps [dict create]
    foreach span $spans {
        lassign $span - master y start end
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
    foreach span $spans {
        lassign $span name master y start end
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

if {[info script] eq $::argv0} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh block/def_checks.tcl DEF LEF..."
        exit 1
    }
    set status 0
    if {[catch {
        set widths [defcheck::lef_widths [lrange $argv 1 end]]
        set def [defcheck::read_def [lindex $argv 0]]
    } message]} {
        puts "vddl_reach    cannot run: $message"
        puts "tap_distance  cannot run: $message"
        exit 1
    }

    # VDDL rails
    set rows [llength [dict get $def rows]]
    if {[catch {defcheck::vddl_reach $def $widths} failures]} {
        puts "vddl_reach    cannot run: $failures"
        set status 1
    } elseif {[llength $failures] == 0} {
        puts "vddl_reach    pass  $rows of $rows rows whole and reached by a stripe"
    } else {
        set failing [llength [lsort -unique [lmap failure $failures {lindex $failure 0}]]]
        puts "vddl_reach    FAIL  $failing of $rows rows broken or not reached, first [join [lindex $failures 0] {: }]"
        set status 1
    }

    # tap distance
    if {[catch {defcheck::tap_distance $def $widths $defcheck::limit} result]} {
        puts "tap_distance  cannot run: $result"
        set status 1
    } else {
        lassign $result worst cell far
        if {$worst != Inf} {
            set worst [format %.2f $worst]
        }
        set figure "worst $worst um at $cell, limit $defcheck::limit um"
        if {[llength $far] == 0} {
            puts "tap_distance  pass  $figure"
        } else {
            puts "tap_distance  FAIL  $figure, [llength $far] past it"
            set status 1
        }
    }
    exit $status
}
