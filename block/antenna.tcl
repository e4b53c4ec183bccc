# Antenna rules of the kit's KLayout deck on a GDS: tclsh block/antenna.tcl GDS TOPCELL RUN_FOLDER

namespace eval antenna {
    variable deck {}
    if {[info exists ::env(PDK_ROOT)]} {
        set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    }
    variable python python3
}

package require tdom

# XML, read with tdom

proc antenna::children {element tag} {
    $element selectNodes $tag
}

# The one child of that tag, which must be there
proc antenna::child {element tag} {
    set found [children $element $tag]
    if {[llength $found] != 1} {
        error "<[$element nodeName]> holds [llength $found] <$tag>, not one"
    }
    lindex $found 0
}

proc antenna::text {element tag} {
    string trim [[child $element $tag] text]
}

# report

# Returns a dict of rules (the category names) and violations, each {rule cell box},
# box as {left bottom right top} in um. Anything not in the form that the kit's
# deck writes is an error.
proc antenna::read_report {path topcell} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "report $path is empty"
    }

    if {[catch {
        if {[catch {dom parse $text} document]} {
            error "not XML: [lindex [split $document \n] 0]"
        }
        set root [$document documentElement]
        if {[$root nodeName] ne "report-database"} {
            error "root element <[$root nodeName]>, not <report-database>"
        }
        set generator [text $root generator]
        if {![regexp {antenna\.drc'?$} $generator]} {
            error "written by \"$generator\", not the antenna deck"
        }
        set top [text $root top-cell]
        if {$top ne $topcell} {
            error "top cell $top, not $topcell"
        }

        # rules
        set rules {}
        foreach category [children [child $root categories] category] {
            set name [text $category name]
            if {![regexp {^Ant\.\w+$} $name]} {
                error "rule \"$name\" is not an antenna rule"
            }
            if {$name in $rules} {
                error "rule $name is listed twice"
            }
            lappend rules $name
        }
        if {[llength $rules] == 0} {
            error "no rule listed"
        }

        # cells, as items name them
        set cells {}
        foreach cell [children [child $root cells] cell] {
            set name [text $cell name]
            set variant [text $cell variant]
            lappend cells [expr {$variant eq "" ? $name : "$name:$variant"}]
        }

        set violations {}
        set index 0
        foreach item [children [child $root items] item] {
            incr index
            set rule [string trim [text $item category] ']
            if {$rule ni $rules} {
                error "item $index is of rule $rule, which is not listed"
            }
            set cell [text $item cell]
            if {$cell ni $cells} {
                error "item $index is in cell $cell, which is not listed"
            }
            set box {}
            foreach value [children [child $item values] value] {
                if {[regexp {^\s*(?:polygon|box|edge|edge-pair):\s*\((.*)\)\s*$} [$value text] -> points]} {
                    set box [bounds $points]
                    break
                }
            }
            if {$box eq ""} {
                error "item $index of rule $rule has no shape"
            }
            lappend violations [list $rule $cell $box]
        }
        $document delete
    } message]} {
        error "report $path: $message"
    }
    dict create rules $rules violations $violations
}

proc antenna::bounds {points} {
    set xs {}
    set ys {}
    foreach point [split [string map {/ ;} $points] {;}] {
        if {[regexp {^\s*\(?\s*$} $point]} continue
        if {![regexp {^\s*\(?\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)?\s*$} $point -> x y]
                || ![string is double -strict $x] || ![string is double -strict $y]} {
            error "cannot read the point \"$point\""
        }
        lappend xs $x
        lappend ys $y
    }
    if {[llength $xs] == 0} {
        error "a shape without points"
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]
}

# The line for the reports read
proc antenna::summary {reports topcell} {
    set rules {}
    set violations {}
    foreach report $reports {
        lappend rules {*}[dict get $report rules]
        lappend violations {*}[dict get $report violations]
    }
    set checked [llength [lsort -unique $rules]]
    if {[llength $violations] == 0} {
        return "antenna: 0 violations in $checked rules checked on $topcell"
    }

    set broken [llength [lsort -unique [lmap violation $violations {lindex $violation 0}]]]
    lassign [lindex $violations 0] rule cell box
    lassign $box left bottom right top
    set line "antenna: [llength $violations] violations of $broken rules on $topcell, first $rule\
        at x $left to $right, y $bottom to $top um"
    if {$cell ne $topcell} {
        append line " in cell $cell"
    }
    return $line
}

# run

# Runs the deck on one thread into the folder. Reports of an earlier run go
# first, so that only this run's are read. Returns the exit status and the output.
proc antenna::run_deck {gds topcell folder} {
    variable deck
    variable python
    if {$deck eq ""} {
        error "PDK_ROOT is not set, so there is no run_drc.py"
    }
    if {![file isfile $deck]} {
        error "no run_drc.py at $deck"
    }
    if {![file isfile $gds]} {
        error "no GDS $gds"
    }
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.lyrdb] {
        file delete $old
    }

    # --density_thr sets the deck's threads, which are otherwise every core
    set command [list $python $deck --path=[file normalize $gds] --topcell=$topcell --antenna_only \
        --density_thr=1 --run_dir=[file normalize $folder]]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "run_drc.py did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set channel [open [file join $folder run_drc.out] w]
    puts $channel $output
    close $channel
    list $status $output
}

# The first error line of the deck's output, or its last line
proc antenna::first_error {output} {
    foreach line [split $output \n] {
        if {[regexp {^ERROR: (?:In \S+: )?(.*)$} $line -> detail]} {
            return [string trim $detail]
        }
    }
    foreach line [split $output \n] {
        if {[regexp {\|\s*ERROR\s*\|\s*(.*\w.*)$} $line -> detail]} {
            return [string trim $detail]
        }
    }
    string trim [lindex [split [string trim $output] \n] end]
}

# Returns the line of a run without violations, and raises an error with the
# line in every other case
proc antenna::check {gds topcell folder} {
    if {[catch {run_deck $gds $topcell $folder} result]} {
        error "antenna: cannot run: $result"
    }
    lassign $result status output

    set paths [lsort [glob -nocomplain -directory $folder *.lyrdb]]
    set reports {}
    set failure {}
    if {[llength $paths] == 0} {
        set failure "no report in $folder"
    }
    foreach path $paths {
        if {[catch {read_report $path $topcell} report]} {
            set failure $report
            break
        }
        lappend reports $report
    }

    if {$failure ne "" && $status != 0} {
        error "antenna: cannot run: run_drc.py exited $status: [first_error $output]"
    }
    if {$failure ne ""} {
        error "antenna: cannot run: $failure"
    }
    set line [summary $reports $topcell]
    if {![string match {antenna: 0 violations *} $line]} {
        error $line
    }
    if {$status != 0} {
        error "antenna: cannot run: run_drc.py exited $status, but its report holds no violation: [first_error $output]"
    }
    return $line
}

# The tests source this file to call the procedures one by one.
if {![info exists antenna::sourced]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block/antenna.tcl GDS TOPCELL RUN_FOLDER"
        exit 1
    }
    if {[catch {antenna::check {*}$argv} line]} {
        if {![string match {antenna: *} $line]} {
            set line "antenna: cannot run: $line"
        }
        puts $line
        exit 1
    }
    puts $line
}
