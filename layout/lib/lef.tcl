# Routing-layer LEF from the LEF that Magic writes

namespace eval ts33 {
    variable routing_layers {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2}
    variable dropped_layers {GatPoly Via1 Via2 Via3 Via4 TopVia1 TopVia2}
}

# Magic writes the whole connected net of a pin, so an input pin also holds
# the gate poly behind its contact, and it heads the file with
# NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete. Both are dropped here,
# with any other non-routing layer in a pin or OBS, and every other line is
# copied as Magic wrote it. The LEF is written to a .part file and renamed,
# so a failure leaves no LEF behind.
proc ts33::routing_lef {source target {header ""}} {
    variable routing_layers
    variable dropped_layers

    if {[catch {open $source} channel]} {
        file delete $target $target.part
        error "cannot read the LEF $source"
    }
    set text [read $channel]
    close $channel
    file delete $target $target.part

    set kept [expr {$header eq "" ? {} : [list $header]}]
    set state header
    set macro ""
    set pin ""
    set macros 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        set statement [expr {[llength $words] > 1 && [lindex $words end] eq ";"}]
        set place "$source line $number"
        set owner [lef_owner $state $macro $pin]
        set garbled "$place: cannot place \"[string trim $line]\" in $owner"

        if {$first eq ""} {
            if {$state in {port obs}} {
                lappend block $line
            } else {
                lappend kept $line
            }
            continue
        }

        switch $state {
            header {
                if {$statement && $first in {VERSION DIVIDERCHAR BUSBITCHARS}} {
                    lappend kept $line
                } elseif {$statement && $first eq "NOWIREEXTENSIONATPIN"} {
                    # dropped
                } elseif {$first eq "MACRO" && [llength $words] == 2} {
                    set macro [lindex $words 1]
                    incr macros
                    set state macro
                    lappend kept $line
                } elseif {$words eq {END LIBRARY} && $macros > 0} {
                    set state end
                    lappend kept $line
                } else {
                    error $garbled
                }
            }
            macro {
                if {$statement && $first in {CLASS FOREIGN ORIGIN SIZE SYMMETRY SITE PROPERTY}} {
                    lappend kept $line
                } elseif {$first eq "PIN" && [llength $words] == 2} {
                    set pin [lindex $words 1]
                    set pin_shapes 0
                    set state pin
                    lappend kept $line
                } elseif {$words eq "OBS"} {
                    set block [list $line]
                    set layer ""
                    set shapes 0
                    set state obs
                } elseif {$words eq [list END $macro]} {
                    set state header
                    lappend kept $line
                } else {
                    error $garbled
                }
            }
            pin {
                if {$statement && ([string match ANTENNA* $first]
                        || $first in {DIRECTION USE SHAPE MUSTJOIN NETEXPR SUPPLYSENSITIVITY GROUNDSENSITIVITY TAPERRULE PROPERTY})} {
                    lappend kept $line
                } elseif {$words eq "PORT"} {
                    set block [list $line]
                    set layer ""
                    set shapes 0
                    set state port
                } elseif {$words eq [list END $pin]} {
                    if {$pin_shapes == 0} {
                        error "$source: pin $pin of $macro has no routing-layer geometry"
                    }
                    set state macro
                    lappend kept $line
                } else {
                    error $garbled
                }
            }
            port - obs {
                if {$first eq "LAYER" && [llength $words] == 3 && $statement} {
                    set layer [lindex $words 1]
                    if {$layer ni $routing_layers && $layer ni $dropped_layers} {
                        error "$place: unknown layer $layer in $owner"
                    }
                    if {$layer in $routing_layers} {
                        lappend block $line
                    }
                } elseif {$layer ne "" && ([regexp {^\s*RECT(\s+-?\d+(\.\d+)?){4}\s+;\s*$} $line]
                        || [regexp {^\s*POLYGON(\s+-?\d+(\.\d+)?\s+-?\d+(\.\d+)?){3,}\s+;\s*$} $line])} {
                    if {$layer in $routing_layers} {
                        lappend block $line
                        incr shapes
                    }
                } elseif {$words eq "END"} {
                    lappend block $line
                    if {$state eq "port"} {
                        if {$shapes == 0} {
                            error "$source: a port of pin $pin of $macro has no routing-layer geometry"
                        }
                        incr pin_shapes $shapes
                        set state pin
                        lappend kept {*}$block
                    } else {
                        # an OBS of gate poly alone goes as a whole
                        set state macro
                        if {$shapes > 0} {
                            lappend kept {*}$block
                        }
                    }
                } else {
                    error $garbled
                }
            }
            end {
                error $garbled
            }
        }
    }
    if {$macros == 0} {
        error "$source holds no MACRO"
    }
    if {$state ne "end"} {
        error "$source ends in [lef_owner $state $macro $pin], before END LIBRARY"
    }

    if {[catch {
        set channel [open $target.part w]
        puts -nonewline $channel [join $kept \n]
        close $channel
        file rename -force $target.part $target
    } message]} {
        file delete $target.part
        error "cannot write the LEF $target: $message"
    }
}

proc ts33::lef_owner {state macro pin} {
    switch $state {
        header {
            return "the library"
        }
        macro {
            return "macro $macro"
        }
        pin {
            return "pin $pin of $macro"
        }
        port {
            return "a port of pin $pin of $macro"
        }
        obs {
            return "the OBS of $macro"
        }
        end {
            return "the text past END LIBRARY"
        }
    }
}
