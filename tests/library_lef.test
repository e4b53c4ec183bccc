# Library LEF: layout/library_lef.tcl on our own cases, the shipped lef/, and placement of every cell after a glob of lef/
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build test library_lef]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc cells {} {
    if {![regexp -line {^CELLS := (.*)$} [slurp [file join $::root Makefile]] -> cells]} {
        error "no CELLS line in the Makefile"
    }
    return $cells
}

# Script on case LEFs

# Runs the script from the project's root with tests/cases/library_lef_NAME.lef for
# each name, writing over a LEF of an earlier run. Gives the exit status, the message
# and the files left at the target.
proc library {names} {
    set out [file join $::scratch out.lef]
    set channel [open $out w]
    puts $channel "LEF of an earlier run"
    close $channel

    set paths [lmap name $names {file join tests cases library_lef_$name.lef}]
    set here [pwd]
    cd $::root
    set status [catch {exec tclsh layout/library_lef.tcl $out {*}$paths 2>@1} message]
    cd $here
    regsub {\nchild process exited abnormally$} $message {} message
    set left {}
    foreach path [list $out $out.part] {
        if {[file exists $path]} {
            lappend left [file tail $path]
        }
    }
    return [list $status [string map [list $::scratch SCRATCH] $message] $left]
}

proc macros {path} {
    regexp -all -inline -line {^MACRO \S+$} [slurp $path]
}

test library-expected {the site, then both cells as given, with one header} -body {
    list [library {site one two}] [expr {[slurp [file join $scratch out.lef]] eq [slurp [file join $cases library_lef_expected.lef]]}]
} -result {{0 {} out.lef} 1}

test library-reversed {the cells given the other way round come the other way round} -body {
    list [library {site two one}] [macros [file join $scratch out.lef]]
} -result {{0 {} out.lef} {{MACRO library_lef_two} {MACRO library_lef_one}}}

test site-none {a site LEF with no SITE stops the script} -body {
    library {one two}
} -result {1 {library_lef: tests/cases/library_lef_one.lef holds 0 SITE blocks, not exactly one} {}}

test site-two {a site LEF with two SITEs stops the script} -body {
    library {sites one}
} -result {1 {library_lef: tests/cases/library_lef_sites.lef holds 2 SITE blocks, not exactly one} {}}

test site-macro {a site LEF that holds a MACRO stops the script} -body {
    library {site_macro one}
} -result {1 {library_lef: tests/cases/library_lef_site_macro.lef holds a MACRO, and a site LEF must not} {}}

test macro-none {a cell LEF with no MACRO stops the script} -body {
    library {site one site}
} -result {1 {library_lef: tests/cases/library_lef_site.lef holds 0 MACROs, not exactly one} {}}

test macro-two {a cell LEF with two MACROs stops the script} -body {
    library {site macros}
} -result {1 {library_lef: tests/cases/library_lef_macros.lef holds 2 MACROs, not exactly one} {}}

test macro-misnamed {a MACRO named other than its file stops the script} -body {
    library {site misnamed}
} -result {1 {library_lef: tests/cases/library_lef_misnamed.lef holds MACRO library_lef_other, not library_lef_misnamed as its name says} {}}

test macro-foreign-site {a MACRO on another site stops the script} -body {
    library {site one foreign_site}
} -result {1 {library_lef: MACRO library_lef_foreign_site in tests/cases/library_lef_foreign_site.lef is on SITE CoreSite rather than ts33_site alone} {}}

test macro-siteless {a MACRO with no SITE stops the script} -body {
    library {site siteless}
} -result {1 {library_lef: MACRO library_lef_siteless in tests/cases/library_lef_siteless.lef names no SITE} {}}

test macro-site-twice {a MACRO with two SITE statements stops the script} -body {
    library {site site_twice}
} -result {1 {library_lef: MACRO library_lef_site_twice in tests/cases/library_lef_site_twice.lef is on SITE ts33_site and ts33_site rather than ts33_site alone} {}}

test macro-twice {a cell given twice stops the script} -body {
    library {site one two one}
} -result {1 {library_lef: MACRO library_lef_one is given twice, in tests/cases/library_lef_one.lef and tests/cases/library_lef_one.lef} {}}

test header-differs {a cell LEF with another DIVIDERCHAR stops the script} -body {
    library {site divider}
} -result {1 {library_lef: tests/cases/library_lef_divider.lef has DIVIDERCHAR "|", the site LEF tests/cases/library_lef_site.lef "/"} {}}

test site-header {a site LEF without DIVIDERCHAR stops the script} -body {
    library {site_bare one}
} -result {1 {library_lef: tests/cases/library_lef_site_bare.lef has no DIVIDERCHAR} {}}

test header-twice {a second VERSION in a cell LEF stops the script} -body {
    library {site version_twice}
} -result {1 {library_lef: tests/cases/library_lef_version_twice.lef line 2: a second VERSION} {}}

test garbled {a rectangle with three numbers stops the script} -body {
    library {site garbled}
} -result {1 {library_lef: tests/cases/library_lef_garbled.lef line 10: cannot place "RECT 0.000 -0.220 0.480" in MACRO library_lef_garbled} {}}

test stray {a statement after the MACRO's end stops the script} -body {
    library {site stray}
} -result {1 {library_lef: tests/cases/library_lef_stray.lef line 7: cannot place "SIZE 0.480 BY 7.560 ;"} {}}

test truncated {a cell LEF that ends inside its MACRO stops the script} -body {
    library {site truncated}
} -result {1 {library_lef: tests/cases/library_lef_truncated.lef ends inside MACRO library_lef_truncated} {}}

test missing-site {a site LEF that is not there stops the script} -body {
    library {absent one}
} -result {1 {library_lef: cannot read tests/cases/library_lef_absent.lef} {}}

test missing-cell {a cell LEF that is not there stops the script} -body {
    library {site one absent}
} -result {1 {library_lef: cannot read tests/cases/library_lef_absent.lef} {}}

test no-cells {a site without cells is a usage error} -body {
    library {site}
} -result {1 {usage: tclsh layout/library_lef.tcl OUT SITE_LEF CELL_LEF...} out.lef}

test out-is-input {an OUT that is also an input is refused and kept} -body {
    file copy -force [file join $cases library_lef_site.lef] [file join $cases library_lef_one.lef] $scratch
    set out [file join $scratch library_lef_one.lef]
    set status [catch {exec tclsh [file join $root layout library_lef.tcl] $out [file join $scratch library_lef_site.lef] $out 2>@1} message]
    regsub {\nchild process exited abnormally$} $message {} message
    list $status [string map [list $scratch SCRATCH] $message] [expr {[slurp $out] eq [slurp [file join $cases library_lef_one.lef]]}]
} -result {1 {library_lef: SCRATCH/library_lef_one.lef is also an input} 1}

# Shipped and built views

test lef-only {lef/ holds the library LEF alone} -body {
    lsort [lsearch -all -inline -not -regexp [glob -nocomplain -tails -directory [file join $root lef] * .*] {^\.\.?$}]
} -result ts33.lef

test lef-committed {lef/ts33.lef equals the built library LEF} -body {
    expr {[slurp [file join $root lef ts33.lef]] eq [slurp [file join $root build lef ts33.lef]]}
} -result 1

test lef-built {the built library LEF is the script's output on the built cell LEFs in the order of CELLS} -body {
    set out [file join $scratch built.lef]
    set here [pwd]
    cd $root
    exec tclsh layout/library_lef.tcl $out layout/ts33_site.lef {*}[lmap cell [cells] {file join build lef $cell.lef}]
    cd $here
    list [expr {[slurp $out] eq [slurp [file join $root build lef ts33.lef]]}] [llength [macros $out]] [llength [cells]]
} -result {1 10 10}

# Placement after a glob of lef/

# Runs tests/cases/library_lef_place.tcl or .py in a views folder, which reads every
# LEF of an unsorted glob of lef/ and places every instance of netlist. Every warning
# or error line is a fault, and so are a failed run, an instance that is not placed,
# and a cell of the Makefile with no instance or more than one.
proc placement {language folder {netlist library_lef_cells.v}} {
    set script [file join $::cases library_lef_place.$language]
    set command [dict get {tcl {openroad -exit -no_init -no_splash} py {openroad -python -no_init -no_splash}} $language]
    set saved [array get ::env]
    set ::env(NETLIST) [file join $::cases $netlist]
    set ::env(LIBERTY) [file join $::root lib ts33_typ_1p2V_3p3V_25C.lib]
    set here [pwd]
    cd $folder
    set status [catch {exec {*}$command $script 2>@1} output]
    cd $here
    unset ::env(NETLIST) ::env(LIBERTY)
    array set ::env $saved

    set lines [split $output \n]
    set faults [lsearch -all -inline -regexp -nocase $lines {warning|error|critical}]
    if {$status} {
        lappend faults "openroad failed: $::errorCode"
    }
    set placed {}
    foreach line $lines {
        if {[regexp {^library_lef: (\S+) (\S+) (\S+) \d+ \d+$} $line -> instance master state]} {
            dict lappend placed $master $instance
            if {$state ni {PLACED LOCKED}} {
                lappend faults "$instance ($master) $state"
            }
        }
    }
    foreach cell [cells] {
        set count [expr {[dict exists $placed $cell] ? [llength [dict get $placed $cell]] : 0}]
        if {$count != 1} {
            lappend faults "$count instances of $cell"
        }
    }
    return [string map [list $::scratch SCRATCH] $faults]
}

# A views folder whose lef/ holds the shipped library LEF with the SITE block cut out
proc siteless {} {
    set folder [file join $::scratch siteless]
    file mkdir [file join $folder lef]
    regsub {\nSITE ts33_site\n.*?\nEND ts33_site\n} [slurp [file join $::root lef ts33.lef]] "\n" text
    set channel [open [file join $folder lef ts33.lef] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

test place-tcl {every cell is placed after a Tcl glob of lef/} -body {
    placement tcl $root
} -result {}

test place-python {every cell is placed after a Python glob of lef/} -body {
    placement py $root
} -result {}

test place-tcl-siteless {a library LEF without its site fails the Tcl placement at every cell and at the floorplan} -body {
    set faults [placement tcl [siteless]]
    list [llength [lsearch -all $faults {*WARNING*ODB-0186*}]] [lsearch -inline $faults {*ERROR*}] [lsearch -inline $faults {openroad failed*}]
} -match glob -result {10 {*ERROR IFP-0018*Unable to find site: ts33_site} {openroad failed: CHILDSTATUS *}}

test place-python-siteless {a library LEF without its site fails the Python placement at every cell and at the floorplan} -body {
    set faults [placement py [siteless]]
    list [llength [lsearch -all $faults {*WARNING*ODB-0186*}]] [lsearch -inline $faults {*ERROR*}] [lsearch -inline $faults {openroad failed*}]
} -match glob -result {10 {*ERROR IFP-0018*Unable to find site: ts33_site} {openroad failed: CHILDSTATUS *}}

test place-tcl-empty {an empty lef/ fails the Tcl placement} -body {
    file mkdir [file join $scratch empty lef]
    set faults [placement tcl [file join $scratch empty]]
    list [expr {[llength $faults] > 0}] [lsearch -inline $faults {openroad failed*}]
} -match glob -result {1 {openroad failed: CHILDSTATUS *}}

test place-python-empty {an empty lef/ fails the Python placement} -body {
    file mkdir [file join $scratch empty lef]
    set faults [placement py [file join $scratch empty]]
    list [expr {[llength $faults] > 0}] [lsearch -inline $faults {openroad failed*}]
} -match glob -result {1 {openroad failed: CHILDSTATUS *}}

test place-short-netlist {a netlist without ts33_fill_8 fails the check, naming the cell} -body {
    placement tcl $root library_lef_short.v
} -result {{0 instances of ts33_fill_8}}

cleanupTests
