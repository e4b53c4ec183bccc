# Routing-layer LEF filter, the built cell LEFs and OpenROAD's reading of them
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib lef.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build test lef]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Filter on a case LEF

# A LEF of an earlier run sits at the target, so that a failure is seen to
# remove it. Gives the error, or the input lines that were left out, with
# the files left at the target.
proc filter {name} {
    set source [file join $::cases $name.lef]
    set target [file join $::scratch $name.lef]
    set channel [open $target w]
    puts $channel "LEF of an earlier run"
    close $channel

    set status [catch {ts33::routing_lef $source $target} message]
    set left {}
    foreach path [list $target $target.part] {
        if {[file exists $path]} {
            lappend left [file tail $path]
        }
    }
    if {$status} {
        return [list [string map [list $::cases CASES $::scratch SCRATCH] $message] $left]
    }
    return [list [dropped [slurp $source] [slurp $target]] $left]
}

# Input lines missing from the output, trimmed; the output must be the input
# with lines left out and nothing changed or added
proc dropped {input output} {
    set kept [split $output \n]
    set index 0
    set missing {}
    foreach line [split $input \n] {
        if {$index < [llength $kept] && [lindex $kept $index] eq $line} {
            incr index
        } else {
            lappend missing [string trim $line]
        }
    }
    if {$index != [llength $kept]} {
        error "output line [incr index] is not an input line: [lindex $kept $index-1]"
    }
    return $missing
}

test filter-pin-poly-first {GatPoly ahead of Metal1 in a pin goes, and so does NOWIREEXTENSIONATPIN} -body {
    filter lef_pin_poly_first
} -result {{{NOWIREEXTENSIONATPIN ON ;} {LAYER GatPoly ;} {RECT 0.330 2.250 0.800 2.550 ;} {RECT 0.800 1.600 0.900 4.640 ;}} lef_pin_poly_first.lef}

test filter-pin-poly-last {GatPoly after Metal1 in a pin goes} -body {
    filter lef_pin_poly_last
} -result {{{NOWIREEXTENSIONATPIN ON ;} {LAYER GatPoly ;} {RECT 0.330 2.250 0.800 2.550 ;} {RECT 0.800 1.600 0.900 4.640 ;}} lef_pin_poly_last.lef}

test filter-obs-poly {GatPoly in OBS goes with its rectangle and polygon, and the Metal1 stays} -body {
    filter lef_obs_poly
} -result {{{NOWIREEXTENSIONATPIN ON ;} {LAYER GatPoly ;} {RECT 0.400 4.820 0.560 6.940 ;} {POLYGON 0.400 1.000 0.600 1.000 0.600 1.400 0.400 1.200 ;}} lef_obs_poly.lef}

test filter-obs-poly-only {an OBS of GatPoly alone goes as a whole} -body {
    filter lef_obs_poly_only
} -result {{{NOWIREEXTENSIONATPIN ON ;} OBS {LAYER GatPoly ;} {RECT 0.400 4.820 0.560 6.940 ;} END} lef_obs_poly_only.lef}

test filter-pin-poly-only {a pin of GatPoly alone stops the filter, naming the pin, and leaves no LEF} -body {
    filter lef_pin_poly_only
} -result {{CASES/lef_pin_poly_only.lef: a port of pin A of ts33_case has no routing-layer geometry} {}}

test filter-unknown-layer {a layer that is neither routing nor known to be dropped stops the filter} -body {
    filter lef_unknown_layer
} -result {{CASES/lef_unknown_layer.lef line 19: unknown layer Activ in a port of pin A of ts33_case} {}}

test filter-garbled {a rectangle with three numbers stops the filter} -body {
    filter lef_garbled
} -result {{CASES/lef_garbled.lef line 21: cannot place "RECT 0.310 2.100 0.650 ;" in a port of pin A of ts33_case} {}}

test filter-truncated {a LEF that ends inside a port stops the filter} -body {
    filter lef_truncated
} -result {{CASES/lef_truncated.lef ends in a port of pin A of ts33_case, before END LIBRARY} {}}

test filter-missing {a LEF that is not there stops the filter} -body {
    filter lef_absent
} -result {{cannot read the LEF CASES/lef_absent.lef} {}}

# Layers of the LEFs' pins and obstructions, read here without the filter

proc faults {rule paths} {
    set faults {}
    foreach path $paths {
        set macro [file tail $path]
        set section ""
        set pin ""
        set use ""
        set layers {}
        foreach line [split [slurp $path] \n] {
            set words [regexp -all -inline {\S+} $line]
            switch -- [lindex $words 0] {
                NOWIREEXTENSIONATPIN {
                    if {$rule eq "header"} {
                        lappend faults "$macro: [string trim $line]"
                    }
                }
                MACRO {
                    set macro [lindex $words 1]
                }
                PIN {
                    set pin [lindex $words 1]
                    set use SIGNAL
                    set layers {}
                    set section pin
                }
                USE {
                    set use [lindex $words 1]
                }
                PORT {
                    set section port
                }
                OBS {
                    set section obs
                }
                LAYER {
                    set layer [lindex $words 1]
                    switch $section {
                        port {
                            lappend layers $layer
                        }
                        obs {
                            if {$rule eq "obs" && $layer ni {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}} {
                                lappend faults "$macro OBS: $layer"
                            }
                        }
                        default {
                            lappend faults "$macro: LAYER outside a port or OBS"
                        }
                    }
                }
                END {
                    if {$section eq "port" && [llength $words] == 1} {
                        set section pin
                    } elseif {$section eq "obs" && [llength $words] == 1} {
                        set section ""
                    } elseif {$section eq "pin" && [lindex $words 1] eq $pin} {
                        set power [expr {$use in {POWER GROUND}}]
                        set allowed [expr {$power ? {Metal1 Metal2} : {Metal1}}]
                        if {$rule eq ($power ? "power" : "signal")} {
                            if {$layers eq ""} {
                                lappend faults "$macro pin $pin: no layer"
                            }
                            foreach layer [lsort -unique $layers] {
                                if {$layer ni $allowed} {
                                    lappend faults "$macro pin $pin: $layer"
                                }
                            }
                        }
                        set section ""
                    }
                }
            }
        }
    }
    return $faults
}

# Every cell of the Makefile, so that a missing LEF fails
proc built {} {
    if {![regexp -line {^CELLS := (.*)$} [slurp [file join $::root Makefile]] -> cells]} {
        error "no CELLS line in the Makefile"
    }
    set paths {}
    foreach cell $cells {
        set path [file join $::root build lef $cell.lef]
        if {![file exists $path]} {
            error "no built LEF $path"
        }
        lappend paths $path
    }
    return $paths
}

test faults-case {the layer check sees GatPoly in a pin and in OBS, and NOWIREEXTENSIONATPIN} -body {
    set paths [list [file join $cases lef_pin_poly_first.lef] [file join $cases lef_obs_poly.lef]]
    list [faults header $paths] [faults signal $paths] [faults power $paths] [faults obs $paths]
} -result {{{lef_pin_poly_first.lef: NOWIREEXTENSIONATPIN ON ;} {lef_obs_poly.lef: NOWIREEXTENSIONATPIN ON ;}} {{ts33_case pin A: GatPoly}} {} {{ts33_case OBS: GatPoly}}}

test built-header {no built LEF holds NOWIREEXTENSIONATPIN} -body {
    faults header [built]
} -result {}

test built-signal-pins {every signal pin of a built LEF is on Metal1 alone} -body {
    faults signal [built]
} -result {}

test built-power-pins {every power pin of a built LEF is on Metal1 or Metal2} -body {
    faults power [built]
} -result {}

test built-obs {every obstruction of a built LEF is on a routing layer} -body {
    faults obs [built]
} -result {}

# OpenROAD reads the kit's technology LEF and the given LEFs. Every warning or
# error line is a fault, and so is a failed run or a LEF that it did not report
# reading.
proc openroad_faults {lefs} {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    set lefs [list $kit {*}$lefs]
    set script [file join $::scratch read.tcl]
    set channel [open $script w]
    foreach lef $lefs {
        puts $channel [list read_lef $lef]
    }
    close $channel

    set status [catch {exec openroad -exit -no_init -no_splash $script 2>@1} output]
    set lines [split $output \n]
    set faults [lsearch -all -inline -regexp -nocase $lines {warning|error|critical}]
    if {$status} {
        lappend faults "openroad failed: $::errorCode"
    }
    set read {}
    foreach line $lines {
        if {[regexp {^\[INFO ODB-0227\] LEF file: (.*?)(, created .*)?$} $line -> path]} {
            lappend read $path
        }
    }
    foreach lef $lefs {
        if {$lef ni $read} {
            lappend faults "[file tail $lef] not read"
        }
    }
    return [string map [list $::cases CASES $::scratch SCRATCH] $faults]
}

test openroad-built {OpenROAD reads the built library LEF with no warning or error} -body {
    openroad_faults [list [file join $root build lef ts33.lef]]
} -result {}

test openroad-nowire {the same check sees LEFPARS-2008 in a LEF with NOWIREEXTENSIONATPIN} -body {
    set faults [openroad_faults [list [file join $root layout ts33_site.lef] [file join $cases lef_nowireextension.lef]]]
    list [llength $faults] [lindex $faults 0]
} -match glob -result {1 {*WARNING*(LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete*}}

test openroad-missing {a LEF that is not there fails the check} -body {
    openroad_faults [list [file join $scratch absent.lef]]
} -match glob -result {*SCRATCH/absent.lef does not exist* {openroad failed: *} {absent.lef not read}}

cleanupTests
