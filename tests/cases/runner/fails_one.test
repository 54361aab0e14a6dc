# Runner case with one failing test

package require tcltest 2.5
namespace import -force ::tcltest::*

test fails-1.1 {a test whose result differs fails} -body {
    expr {2 + 2}
} -result 5

cleanupTests
