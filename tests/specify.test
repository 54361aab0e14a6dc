# Verilog specify delay tests

package require tcltest 2.5

namespace eval ::specifyTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases specify]
    variable liberty [file join $root lib abtrack_hd lib abtrack_hd__tt_025C_1v80.lib]
    variable verilog [file join $root lib abtrack_hd verilog]
    variable cells {abtrack_hd__inv_1 abtrack_hd__dcvs_xor2_1 abtrack_hd__dcvs_ao21_1}

    # The stated point of char/abtrack_hd.tcl, counted from 1
    variable point {4 4}

    puts "specify: Verilog in $verilog against $liberty at slew and load index $point"

    proc read_text {path} {
        if {![file isfile $path]} {
            error "$path: no such file"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # Return the text inside the braces that open after a header's match
    proc block {text pattern what} {
        if {![regexp -indices -- $pattern $text match]} {
            error "no $what"
        }
        set start [string first "\{" $text [lindex $match 1]]
        set depth 0
        for {set index $start} {$index < [string length $text]} {incr index} {
            switch -- [string index $text $index] {
                "\{" { incr depth }
                "\}" {
                    incr depth -1
                    if {$depth == 0} {
                        return [string range $text $start+1 $index-1]
                    }
                }
            }
        }
        error "$what has no closing brace"
    }

    # Return every block whose header matches, in order
    proc blocks {text pattern} {
        set result {}
        set offset 0
        while {[regexp -indices -start $offset -- $pattern $text match]} {
            set body [block [string range $text [lindex $match 0] end] $pattern "block"]
            lappend result $body
            set offset [expr {[lindex $match 1] + [string length $body] + 1}]
        }
        return $result
    }

    # Return one entry of a delay table of a timing group
    proc entry {timing table slewIndex loadIndex} {
        set body [block $timing "$table \\(\"\[^\"\]*\"\\) *\\\{" $table]
        if {![regexp {values\s*\((.*)\);} $body -> rows]} {
            error "$table has no values"
        }
        set rows [regexp -all -inline {"[^"]*"} $rows]
        set row [lindex $rows $slewIndex-1]
        if {$row eq ""} {
            error "$table has no row $slewIndex"
        }
        set values [split [string trim $row \"] ,]
        set value [string trim [lindex $values $loadIndex-1]]
        if {![string is double -strict $value]} {
            error "$table has '$value' at $slewIndex,$loadIndex"
        }
        return $value
    }

    # Return the Liberty delays of a cell's arcs as rail output when rise fall
    proc liberty_delays {path cell slewIndex loadIndex} {
        set cellText [block [read_text $path] "cell \\(\"$cell\"\\) *\\\{" "cell $cell"]
        set result {}
        foreach pinHeader [regexp -all -inline {pin \("[^"]+"\) *\{} $cellText] {
            regexp {"([^"]+)"} $pinHeader -> pin
            set pinText [block $cellText [string map {( \\( ) \\) \{ \\\{} $pinHeader] "pin $pin"]
            foreach timing [blocks $pinText {timing \(\) *\{}] {
                if {![regexp {related_pin\s*:\s*"([^"]+)"} $timing -> rail]} {
                    error "$cell $pin: a timing group has no related_pin"
                }
                set when {}
                regexp {\mwhen\s*:\s*"([^"]+)"} $timing -> when
                lappend result [list $rail $pin $when \
                    [entry $timing cell_rise $slewIndex $loadIndex] \
                    [entry $timing cell_fall $slewIndex $loadIndex]]
            }
        }
        return $result
    }

    # Return the specify delays of a Verilog model as rail output when rise
    # fall, where when is the path's condition in Liberty's syntax
    proc verilog_delays {path} {
        set pattern {^\s*(?:if\s*\(([^()]*)\)\s*)?\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^,]+),([^)]+)\);\s*$}
        set text [read_text $path]
        set result {}
        foreach line [split $text \n] {
            if {![regexp {=>} $line]} continue
            if {![regexp $pattern $line -> condition rail output rise fall]} {
                error "$path: cannot read '$line'"
            }
            lappend result [list $rail $output [string map {~ !} [string trim $condition]] \
                [string trim $rise] [string trim $fall]]
        }
        return $result
    }

    # Return the key of an arc, its rail, output and when
    proc key {rail output when} {
        return [expr {$when eq "" ? "$rail=>$output" : "$rail=>$output if $when"}]
    }

    # Compare both lists and return the differences.
    # A Verilog delay is the table entry rounded to 0.1 ps, so it may differ
    # from the entry by half of that and no more.
    proc compare {libertyDelays verilogDelays} {
        set problems {}
        set seen {}
        foreach arc $verilogDelays {
            lassign $arc rail output when rise fall
            set key [key $rail $output $when]
            if {$key in $seen} {
                lappend problems "$key is given twice in Verilog"
            }
            lappend seen $key
        }
        foreach arc $libertyDelays {
            lassign $arc rail output when rise fall
            set key [key $rail $output $when]
            set index [lsearch -exact $seen $key]
            if {$index < 0} {
                lappend problems "$key has no Verilog delay"
                continue
            }
            lassign [lindex $verilogDelays $index] - - - verilogRise verilogFall
            foreach {edge table given} [list rise $rise $verilogRise fall $fall $verilogFall] {
                if {![string is double -strict $given] || abs($given - $table) > 0.00005 + 1e-12} {
                    lappend problems "$key $edge is $given in Verilog and $table in Liberty"
                }
            }
        }
        if {[llength $verilogDelays] != [llength $libertyDelays]} {
            lappend problems "[llength $verilogDelays] Verilog delays for [llength $libertyDelays] Liberty arcs"
        }
        return $problems
    }

    proc check {libertyPath cell verilogPath} {
        variable point
        lassign $point slewIndex loadIndex
        set problems [compare [liberty_delays $libertyPath $cell $slewIndex $loadIndex] \
            [verilog_delays $verilogPath]]
        if {[llength $problems] == 0} {
            return ok
        }
        return $problems
    }

    # Committed views

    set number 0
    foreach cell $cells {
        test specify-1.[incr number] "$cell: each specify delay is its tt table entry at the stated point" -body {
            check $liberty $cell [file join $verilog $cell.v]
        } -result ok
    }

    test specify-1.4 {the committed cells have as many Verilog delays as Liberty arcs} -body {
        lassign $point slewIndex loadIndex
        llength [liberty_delays $liberty abtrack_hd__dcvs_ao21_1 $slewIndex $loadIndex]
    } -result 20

    # Cases just past the rounding, and swapped or missing delays

    set small [file join $cases small.lib]

    test specify-2.1 {a delay within half of 0.1 ps of the table passes} -body {
        check $small cell_a [file join $cases within.v]
    } -result ok

    test specify-2.2 {a delay 0.1 ps off the table fails} -body {
        check $small cell_a [file join $cases off.v]
    } -result {{A=>Y rise is 0.1235 in Verilog and 0.12340 in Liberty}}

    test specify-2.3 {rise and fall swapped fail} -body {
        check $small cell_a [file join $cases swapped.v]
    } -result {{A=>Y rise is 0.0980 in Verilog and 0.12340 in Liberty} {A=>Y fall is 0.1234 in Verilog and 0.09800 in Liberty}}

    test specify-2.4 {an arc with no Verilog delay fails} -body {
        check $small cell_a [file join $cases missing.v]
    } -result {{A=>Y has no Verilog delay} {0 Verilog delays for 1 Liberty arcs}}

    test specify-2.5 {a delay from another table point fails} -body {
        check $small cell_a [file join $cases corner.v]
    } -result {{A=>Y rise is 0.0100 in Verilog and 0.12340 in Liberty} {A=>Y fall is 0.0200 in Verilog and 0.09800 in Liberty}}

    test specify-2.6 {a row of a table is an input slew and a column a load} -body {
        list [liberty_delays $small cell_a 2 1] [liberty_delays $small cell_a 1 2]
    } -result {{{A Y {} 0.05100 0.05100}} {{A Y {} 0.05010 0.05010}}}

    # Arcs under a when, with each condition in its own path

    set conditional [file join $cases conditional.lib]

    test specify-2.7 {a delay under each condition of its own arc passes} -body {
        check $conditional cell_c [file join $cases conditional.v]
    } -result ok

    test specify-2.8 {delays of two conditions swapped fail} -body {
        check $conditional cell_c [file join $cases conditional_swapped.v]
    } -result {{A=>Y if B rise is 0.2000 in Verilog and 0.10000 in Liberty} {A=>Y if B fall is 0.2100 in Verilog and 0.11000 in Liberty} {A=>Y if !B rise is 0.1000 in Verilog and 0.20000 in Liberty} {A=>Y if !B fall is 0.1100 in Verilog and 0.21000 in Liberty}}

    test specify-2.9 {a path with no condition for an arc under a when fails} -body {
        check $conditional cell_c [file join $cases conditional_plain.v]
    } -result {{A=>Y if B has no Verilog delay} {A=>Y if !B has no Verilog delay} {1 Verilog delays for 2 Liberty arcs}}

    # Missing and garbled inputs

    test specify-3.1 {a missing Liberty fails} -body {
        check [file join $cases nokit.lib] cell_a [file join $cases within.v]
    } -returnCodes error -match glob -result {*no such file}

    test specify-3.2 {a cell missing from the Liberty fails} -body {
        check $small cell_b [file join $cases within.v]
    } -returnCodes error -result {no cell cell_b}

    test specify-3.3 {a garbled table entry fails} -body {
        check [file join $cases garbled.lib] cell_a [file join $cases within.v]
    } -returnCodes error -result {cell_rise has 'x.1234' at 4,4}

    test specify-3.4 {a garbled specify line fails} -body {
        check $small cell_a [file join $cases garbled.v]
    } -returnCodes error -match glob -result {*cannot read*}

    cleanupTests
}
namespace delete ::specifyTest
