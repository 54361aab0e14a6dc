# Runner case that loads

package require tcltest 2.5
namespace import -force ::tcltest::*

test loads-1.1 {a test in a file that loads passes} -body {
    expr {1 + 1}
} -result 2

cleanupTests
