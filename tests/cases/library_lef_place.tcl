# Places library_lef_cells.v on the LEFs of an unsorted Tcl glob of lef/, run in the views' folder
# NETLIST=... LIBERTY=... openroad -exit -no_init -no_splash library_lef_place.tcl

set_thread_count 1
read_lef [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
foreach lef [glob -directory lef *.lef] {
    puts "library_lef: reading $lef"
    read_lef $lef
}
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design library_lef_cells
source [file join [file dirname [info script]] library_lef_steps.tcl]
