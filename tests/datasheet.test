# Datasheet's picks of the worst and best leakage state
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc extremes {states} {
    set script "import sys; sys.path.insert(0, 'char'); import datasheet; print(*datasheet.extreme_states($states))"
    return [exec python3 -c $script 2>@1]
}

test extremes-orders {worst and best of unequal states, given in both orders} -body {
    cd $root
    list [extremes {{"!A": 0.39, "A": 0.88}}] [extremes {{"A": 0.88, "!A": 0.39}}]
} -result {{A !A} {A !A}}

test extremes-three {the middle state is neither} -body {
    cd $root
    extremes {{"A&ISO": 2.0, "!A&ISO": 9.5, "A&!ISO": 0.5}}
} -result {!A&ISO A&!ISO}

test extremes-empty {a cell with no state fails} -body {
    cd $root
    extremes {{}}
} -returnCodes error -match glob -result "*a cell has no leakage state*"

cleanupTests
