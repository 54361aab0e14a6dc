# Originality check tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::original {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable checker [file join $root scripts check_original.py]
    variable maker [file join $root tests cases original make_variants.py]
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    variable kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    variable folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] original-test-[pid]]
}

# Run the check and return its exit status and last line
proc original::check {layout cell args} {
    variable python
    variable checker
    variable kit
    if {[llength $args] == 0} {
        set args [list $kit]
    }
    set status [catch {exec $python $checker $layout $cell {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            error "the check could not be started: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    puts "    $output"
    return [list $status [lindex [split $output \n] end]]
}

# Write the kit tap's variants
file mkdir $original::folder
puts [exec $original::python $original::maker $original::kit sky130_fd_sc_hd__tapvpwrvgnd_1 $original::folder]

test original-1.1 {abtrack_hd__tap_1 differs from every kit cell} -body {
    original::check [file join $original::root cells abtrack_hd__tap_1.mag] abtrack_hd__tap_1
} -match glob -result {0 {check_original: PASS abtrack_hd__tap_1 differs from all * kit cells}}

test original-1.2 {a renamed kit tap is a copy} -body {
    original::check [file join $original::folder copy.gds] candidate
} -match glob -result {1 {*FAIL candidate equals *sky130_fd_sc_hd__tapvpwrvgnd_1*}}

test original-1.3 {a turned, mirrored and moved kit tap is a copy} -body {
    original::check [file join $original::folder turned.gds] candidate
} -match glob -result {1 {*FAIL candidate equals *sky130_fd_sc_hd__tapvpwrvgnd_1*}}

test original-1.4 {diffusion one grid step wider differs} -body {
    original::check [file join $original::folder diffusion_grown.gds] candidate
} -match glob -result {0 {*PASS candidate differs*}}

test original-1.5 {met1 one grid step wider differs} -body {
    original::check [file join $original::folder met1_grown.gds] candidate
} -match glob -result {0 {*PASS candidate differs*}}

test original-2.1 {a missing layout fails} -body {
    original::check [file join $original::folder absent.gds] candidate
} -match glob -result {2 {*ERROR no such file*}}

test original-2.2 {a garbled layout fails} -body {
    original::check [file join $original::folder garbled.gds] candidate
} -match glob -result {2 {*ERROR cannot read*}}

test original-2.3 {a layout with no compared layer fails} -body {
    original::check [file join $original::folder nwell_only.gds] candidate
} -match glob -result {2 {*ERROR candidate has no diffusion, poly or met1}}

test original-2.4 {a cell that the layout does not hold fails} -body {
    original::check [file join $original::folder copy.gds] absent_cell
} -match glob -result {2 {*ERROR * has no cell absent_cell}}

test original-2.5 {a missing kit file fails} -body {
    original::check [file join $original::folder copy.gds] candidate [file join $original::folder nokit.gds]
} -match glob -result {2 {*ERROR no such file*nokit.gds}}

test original-2.6 {a garbled kit file fails} -body {
    original::check [file join $original::folder copy.gds] candidate [file join $original::folder garbled.gds]
} -match glob -result {2 {*ERROR cannot read*}}

file delete -force $original::folder
cleanupTests
