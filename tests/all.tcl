# abtrack unit tests

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here -singleproc 1 -verbose {start error}
if {[llength $argv] > 0} {
    tcltest::configure -file $argv
}

# Keep the totals, which the last cleanup clears
rename tcltest::cleanupTests tcltest::cleanupTestsBase
proc tcltest::cleanupTests {args} {
    if {[lindex $args 0] eq "1"} {
        array set ::totals [array get tcltest::numTests]
    }
    uplevel 1 [list tcltest::cleanupTestsBase {*}$args]
}

tcltest::runAllTests

# Print the summary line that CI reads
puts "tests: $totals(Passed) passed, $totals(Failed) failed, $totals(Skipped) skipped"
exit [expr {$totals(Failed) > 0 || $totals(Passed) == 0}]
