# Build one cell's GDS and LEF: magic ... layout/build.tcl, with CELL set

# Magic carries on after an error in this script and exits 0, so every
# error is caught here and ends Magic with exit 1.
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists env(CELL)]} {
    puts stderr "layout error: CELL is not set"
    exit 1
}
set cell $env(CELL)

if {[catch {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
    if {[tech name] ne "ihp-sg13g2" || [file normalize [tech file]] ne [file normalize $kit]} {
        error "Magic loaded technology [tech name] from [tech file], not $kit"
    }
    random seed 1
    source [file join $root layout lib template.tcl]
    source [file join $root layout lib lef.tcl]
    source [file join $root layout lib stages.tcl]
    source [file join $root layout cells $cell.tcl]

    # Magic logs the paths it writes, so they are kept short to keep a
    # folder named, say, "error" out of the Makefile's search of the log
    cd $root
    ts33::write_views build/gds build/lef
} message]} {
    puts stderr "layout error in $cell: [regsub -all {\s+} $message { }]"
    exit 1
}
quit -noprompt
