# Runner case that raises while it is sourced

package require tcltest 2.5
namespace import -force ::tcltest::*

test raises-1.1 {a test before the error passes} -body {
    expr {2 + 2}
} -result 4

# Raise as a crashed helper script would, before the remaining tests are defined
error "raises_on_load.test stops while it is sourced"

test raises-1.2 {a test after the error is never defined} -body {
    expr {3 + 3}
} -result 6

cleanupTests
