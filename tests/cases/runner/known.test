# test file for the runner's tests: a case that passes and a known miss
package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

test known-1.1 {passes} -body {
    expr {1 + 1}
} -result 2

test known-1.2 {a known miss that still fails} -constraints knownMiss -body {
    expr {1 + 1}
} -result 3

cleanupTests
