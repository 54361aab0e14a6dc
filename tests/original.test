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

# Write the variants of the kit tap and of a kit logic cell
file mkdir $original::folder
puts [exec $original::python $original::maker $original::kit \
    sky130_fd_sc_hd__tapvpwrvgnd_1 sky130_fd_sc_hd__a21o_1 $original::folder]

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

test original-1.6 {a mirrored and moved kit logic cell is a copy} -body {
    original::check [file join $original::folder mirrored.gds] candidate
} -match glob -result {1 {*FAIL candidate equals *sky130_fd_sc_hd__a21o_1*}}

test original-1.7 {poly one grid step wider differs} -body {
    original::check [file join $original::folder poly_grown.gds] candidate
} -match glob -result {0 {*PASS candidate differs*}}

test original-1.8 {65/20 diffusion one grid step wider differs} -body {
    original::check [file join $original::folder diff_grown.gds] candidate
} -match glob -result {0 {*PASS candidate differs*}}

test original-1.9 {poly alone moved one grid step differs} -body {
    original::check [file join $original::folder poly_moved.gds] candidate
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

test original-2.7 {a kit file with another database unit fails} -body {
    original::check [file join $original::folder mirrored.gds] candidate [file join $original::folder fine_kit.gds]
} -match glob -result {2 {*ERROR *fine_kit.gds has a database unit of 0.0005, not 0.001}}

# Hide the klayout module behind a package whose import fails
proc original::hide_klayout {} {
    variable folder
    variable saved_path
    set hidden [file join $folder hidden]
    file mkdir [file join $hidden klayout]
    set handle [open [file join $hidden klayout __init__.py] w]
    puts $handle {raise ImportError("klayout is hidden by original.test")}
    close $handle

    # Put the package ahead of any path the caller set
    set saved_path {}
    set paths [list $hidden]
    if {[info exists ::env(PYTHONPATH)]} {
        set saved_path [list $::env(PYTHONPATH)]
        lappend paths {*}[lsearch -all -inline -not [split $::env(PYTHONPATH) :] {}]
    }
    set ::env(PYTHONPATH) [join $paths :]
}

# Restore the caller's PYTHONPATH
proc original::restore_klayout {} {
    variable saved_path
    if {[llength $saved_path]} {
        set ::env(PYTHONPATH) [lindex $saved_path 0]
    } else {
        unset -nocomplain ::env(PYTHONPATH)
    }
}

test original-2.8 {a missing klayout module fails} -setup {
    original::hide_klayout
} -body {
    # Confirm that the package really hides the installed module
    catch {exec $original::python -c {import klayout.db} 2>@1} probe
    set line [lsearch -inline -glob [split $probe \n] {ImportError: klayout is hidden by original.test}]
    if {$line eq ""} {
        error "the scratch package does not hide klayout: $probe"
    }
    puts "    probe: $line"
    original::check [file join $original::folder copy.gds] candidate
} -cleanup {
    original::restore_klayout
} -match glob -result {2 {check_original: ERROR cannot import the klayout module: klayout is hidden by original.test}}

file delete -force $original::folder
cleanupTests
