# Cell drawing runner tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::draw_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable runner [file join $root scripts draw_cell.sh]
    variable cases [file join $root tests cases draw]
    variable folders {}
    variable count 0
}

# Make a temporary folder that clean removes
proc draw_test::folder {} {
    variable folders
    variable count
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    while 1 {
        set path [file join $base "draw-test-[pid]-[incr count]"]
        if {![file exists $path]} break
    }
    file mkdir $path
    lappend folders $path
    return $path
}

proc draw_test::clean {} {
    variable folders
    foreach path $folders {
        file delete -force $path
    }
    set folders {}
}

# Run the drawing runner and return its exit status and output
# A runner that cannot be started raises an error, so a missing script never
# counts as a drawing that failed on purpose.
proc draw_test::run {args} {
    variable runner
    variable root
    set ::env(DRAW_ROOT) $root
    set status [catch {exec $runner {*}$args 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        puts "    $line"
    }
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "cannot run [file tail $runner]: $output"
    }
    return [list [lindex $code 2] $output]
}

proc draw_test::read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

# Run a case that must fail and check its message and that it left no layout
proc draw_test::failure {script message} {
    set out [file join [folder] out.mag]
    lassign [run $script $out] status output
    list [expr {$status != 0}] [string match *$message* $output] [file exists $out]
}

# Determinism

test draw-1.1 {dcvs_xor2_1 drawn twice, a second apart, gives the same bytes and the fixed timestamp} -body {
    set script [file join $::draw_test::root cells draw abtrack_hd__dcvs_xor2_1.tcl]
    set first [file join [draw_test::folder] abtrack_hd__dcvs_xor2_1.mag]
    set second [file join [draw_test::folder] abtrack_hd__dcvs_xor2_1.mag]
    draw_test::run $script $first
    after 1100
    draw_test::run $script $second
    set text [draw_test::read_bytes $first]
    list [expr {$text eq [draw_test::read_bytes $second]}] [regexp -line {^timestamp 1700000000$} $text] \
        [regexp -line {^string MASKHINTS_NSDM 0 -38 1748 203$} $text]
} -cleanup {
    draw_test::clean
} -result {1 1 1}

# Failures

test draw-2.1 {a missing drawing script fails} -body {
    draw_test::failure [file join [draw_test::folder] abtrack_hd__none_1.tcl] "no drawing script"
} -cleanup {
    draw_test::clean
} -result {1 1 0}

test draw-2.2 {a drawing script that raises fails and names the error} -body {
    draw_test::failure [file join $::draw_test::cases raises.tcl] "no such layer as nokit"
} -cleanup {
    draw_test::clean
} -result {1 1 0}

test draw-2.3 {a drawing script that never saves fails} -body {
    draw_test::failure [file join $::draw_test::cases unsaved.tcl] "magic saved no unsaved.mag"
} -cleanup {
    draw_test::clean
} -result {1 1 0}

test draw-2.4 {a layout saved with Magic's own timestamp fails} -body {
    draw_test::failure [file join $::draw_test::cases unstamped.tcl] "does not carry the fixed timestamp"
} -cleanup {
    draw_test::clean
} -result {1 1 0}

test draw-2.5 {a failed drawing keeps an earlier layout unchanged} -body {
    set out [file join [draw_test::folder] kept.mag]
    set channel [open $out w]
    puts $channel "earlier layout"
    close $channel
    lassign [draw_test::run [file join $::draw_test::cases raises.tcl] $out] status
    list [expr {$status != 0}] [draw_test::read_bytes $out]
} -cleanup {
    draw_test::clean
} -result [list 1 "earlier layout\n"]

test draw-2.6 {the runner fails without PDK_ROOT} -setup {
    set kept $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    draw_test::failure [file join $::draw_test::root cells draw abtrack_hd__dcvs_xor2_1.tcl] "PDK_ROOT is not set"
} -cleanup {
    set ::env(PDK_ROOT) $kept
    draw_test::clean
} -result {1 1 0}

draw_test::clean
cleanupTests
