# Test runner tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::runner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases runner]
    variable base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    variable count 0
}

# Run a copy of the runner on some case files
# Return the exit status and the lines that begin with "tests:".
proc runner::run {args} {
    variable root
    variable cases
    variable base
    variable count
    set folder [file join $base runner-test-[pid]-[incr count]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tests all.tcl] $folder
    foreach name $args {
        file copy [file join $cases $name] $folder
    }
    puts "    runner copy in $folder with $args"

    set status [catch {exec [info nameofexecutable] [file join $folder all.tcl] 2>@1} output options]
    file delete -force $folder
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the runner copy could not be started: $output"
        }
        set status [lindex $code 2]
    }
    set lines [lsearch -all -inline -glob [split $output \n] {tests: *}]
    foreach line $lines {
        puts "    $line"
    }
    return [list $status {*}$lines]
}

test runner-1.1 {a test file that raises on load fails the run and is named} -body {
    runner::run loads.test raises_on_load.test
} -result [list 1 \
    {tests: raises_on_load.test did not load: raises_on_load.test stops while it is sourced} \
    {tests: 2 passed, 1 failed, 0 skipped}]

test runner-1.2 {files that load and pass give exit status 0} -body {
    runner::run loads.test
} -result {0 {tests: 1 passed, 0 failed, 0 skipped}}

test runner-1.3 {a failing test fails the run} -body {
    runner::run loads.test fails_one.test
} -result {1 {tests: 1 passed, 1 failed, 0 skipped}}

test runner-1.4 {a folder with no test file fails the run} -body {
    runner::run
} -result {1 {tests: 0 passed, 0 failed, 0 skipped}}

cleanupTests
