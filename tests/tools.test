# make tools: a missing tool is named before any build step runs
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build test tools]

# make tools with a PATH that holds only the named tools, and the stubs given as
# a dict of name -> shell script
proc tools_with {name tools {stubs {}}} {
    set bin [file join $::scratch $name]
    file delete -force $bin
    file mkdir $bin
    dict for {stub script} $stubs {
        set path [file join $bin $stub]
        set channel [open $path w]
        puts $channel $script
        close $channel
        file attributes $path -permissions 0755
    }
    foreach tool [list make {*}$tools] {
        set found [auto_execok $tool]
        if {$found eq ""} {
            error "$tool is not on this PATH"
        }
        # the real python, so that its packages come along without pyenv's shims
        if {$tool eq "python3"} {
            set found [exec python3 -c {import sys; print(sys.executable)}]
        }
        file link -symbolic [file join $bin $tool] [lindex $found 0]
    }
    set status [catch {exec env PATH=$bin make --no-print-directory -C $::root tools 2>@1} output]
    return [list $status [lindex [split [string trim $output] \n] 0]]
}

test tools-all {every tool on PATH passes} -body {
    lindex [tools_with all {magic signoff ngspice openroad sta yosys klayout tclsh python3}] 0
} -result 0

test tools-no-magic {a PATH without magic fails and names it} -body {
    tools_with no_magic {tclsh python3}
} -result {1 {make: magic is not on PATH}}

test tools-no-signoff {a PATH without signoff fails and names it} -body {
    tools_with no_signoff {magic ngspice openroad tclsh python3}
} -result {1 {make: signoff is not on PATH}}

test tools-no-klayout {a PATH without klayout, which the kit's LVS and antenna decks call, fails and names it} -body {
    tools_with no_klayout {magic signoff ngspice openroad sta yosys tclsh python3}
} -result {1 {make: klayout is not on PATH}}

# The real tclsh with package require tdom failing. tclsh reading a script from its
# standard input exits 0 after an error, so the check must give its own exit status.
set hidden {rename package _package; proc package {args} {if {[lindex $args 0] eq "require" && [lindex $args end] eq "tdom"} {error "no package tdom"}; uplevel 1 [list _package {*}$args]}}
set no_tdom "#!/bin/sh\n{ printf '%s\\n' '$hidden'; [lindex [auto_execok cat] 0]; } | [lindex [auto_execok tclsh] 0]"
test tools-no-tdom {a tclsh that cannot load tdom fails and names the package} -body {
    tools_with no_tdom {magic signoff ngspice openroad sta yosys klayout python3} [dict create tclsh $no_tdom]
} -result {1 {make: tclsh cannot load the package tdom (Debian package tdom)}}

cleanupTests
