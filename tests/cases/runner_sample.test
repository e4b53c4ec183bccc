# Deliberate test input for tests/runner.test: one test of each outcome
package require tcltest 2
namespace import ::tcltest::*

test passes {gives the expected result} -body {expr {1 + 1}} -result 2
test wrong {gives a wrong result} -body {expr {1 + 1}} -result 3
test raises {raises an error of its own} -body {error "deliberate error"} -result 2
test accepts {ends normally where an error was expected} -body {expr 1} -returnCodes error -result x

cleanupTests
