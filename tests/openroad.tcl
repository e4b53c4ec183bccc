# OpenROAD runs of the block flow for the tests, which set root, flow, scratch and slow

# Runs body in an OpenROAD with the flow's procedures, the views and the netlist
# read, the netlist linked and its SDC read, and returns the body's outcome
proc in_openroad {name netlist top sdc body} {
    set script [file join $::scratch $name.tcl]
    set results [file join $::scratch $name.result]
    set channel [open $script w]
    puts $channel [list namespace eval block {variable sourced 1}]
    puts $channel [list source $::flow]
    puts $channel [list set results $results]
    puts $channel [list set body $body]
    puts $channel [list set slow $::slow]
    puts $channel [list set setup [join [list \
        [list read_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]] \
        [list read_lef [file join $::root build lef ts33.lef]] \
        [list read_liberty $::slow] \
        [list read_liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_slow_1p08V_125C.lib]] \
        [list read_verilog $netlist] [list link_design $top] [list read_sdc $sdc]] \n]]
    puts $channel {
        set code [catch {eval $setup; eval $body} result]
        set channel [open $results w]
        puts $channel [list $code $result]
        close $channel
    }
    close $channel
    catch {exec openroad -exit -no_init -no_splash $script 2>@1} log
    if {![file exists $results]} {
        error "OpenROAD gave no outcome for $name: $log"
    }
    lassign [char::read_file $results] code result
    return -code $code $result
}

# The flow on settings: exit status and the lines it printed
proc run_flow {settings} {
    set saved [array get ::env]
    unset -nocomplain ::env(CONFIG)
    if {$settings ne ""} {
        set ::env(CONFIG) $settings
    }
    set failed [catch {exec openroad -exit -no_init -no_splash $::flow 2>@1} output options]
    unset -nocomplain ::env(CONFIG)
    array set ::env $saved
    set status 0
    if {$failed} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [lsearch -all -inline -regexp [split $output \n] {^(block|usage):}]
}
