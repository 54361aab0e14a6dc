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

# Find the test files
set files {}
foreach pattern [tcltest::matchFiles] {
    lappend files {*}[glob -nocomplain -types f -directory $here $pattern]
}
set skipped {}
foreach pattern [tcltest::skipFiles] {
    lappend skipped {*}[glob -nocomplain -types f -directory $here $pattern]
}
set files [lsort -unique $files]
foreach file $skipped {
    set files [lsearch -all -inline -exact -not $files $file]
}
puts "Running [llength $files] test files from $here"

# Source each test file
# Run the files here rather than through tcltest::runAllTests, which prints an error from a
# file that fails to load and then goes on, so that file's tests would vanish from the counts.
set ::tcltest::testSingleFile false
set unloaded {}
foreach file $files {
    puts [file tail $file]
    flush stdout
    incr ::tcltest::numTestFiles
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "Test file error: [file tail $file]: $message"
        lappend unloaded [list [file tail $file] [lindex [split $message \n] 0]]
    }
}
tcltest::cleanupTests 1

# Count each file that did not load as a failure
foreach entry $unloaded {
    lassign $entry name message
    puts "tests: $name did not load: $message"
}
set failed [expr {$totals(Failed) + [llength $unloaded]}]

# Print the summary line that CI reads
puts "tests: $totals(Passed) passed, $failed failed, $totals(Skipped) skipped"
exit [expr {$failed > 0 || $totals(Passed) == 0}]
