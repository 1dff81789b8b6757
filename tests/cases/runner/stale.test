# test file for the runner's tests: a known miss that passes
package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

test stale-1.1 {a known miss that now passes} -constraints knownMiss -body {
    expr {1 + 1}
} -result 2

cleanupTests
