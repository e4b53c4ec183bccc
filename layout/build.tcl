# Build one cell's GDS and LEF: magic ... layout/build.tcl, with CELL set
set root [file dirname [file dirname [file normalize [info script]]]]
set cell $env(CELL)
random seed 1
source [file join $root layout lib template.tcl]
source [file join $root layout lib stages.tcl]
source [file join $root layout cells $cell.tcl]
ts33::write_views [file join $root build gds] [file join $root build lef]
quit -noprompt
