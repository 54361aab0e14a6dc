# Inner node history study tests

package require tcltest 2.5

namespace eval ::historyTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases history]
    variable liberty [file join $root lib abtrack_hd lib abtrack_hd__tt_025C_1v80.lib]

    # Take the study from ABTRACK_HISTORY when it is set, so that a changed
    # copy of studies/history.tcl can be run against these tests
    variable study [file join $root studies history.tcl]
    if {[info exists ::env(ABTRACK_HISTORY)] && $::env(ABTRACK_HISTORY) ne ""} {
        set study [file normalize $::env(ABTRACK_HISTORY)]
    }
    source $study
    namespace import ::abtrack::history::*

    # Make a scratch folder for runs and garbled files
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base abtrack-history-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "history: study $study, cases in $cases and $scratch"

    variable setup [::abtrack::setup::load [file join $root char abtrack_hd.tcl] $root]
    variable description [dict get $setup cells abtrack_hd__dcvs_xor2_1]
    variable arc $::abtrack::history::arc
    variable stack {c1 c2 t1 t2}

    proc committed {name} {
        variable cases
        return [file join $cases $name]
    }

    proc readFile {path} {
        return [::abtrack::setup::read_text $path "missing"]
    }

    proc writeFile {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    # Make a run folder from a committed log and waveform, either of which
    # may be left out
    proc runFolder {name log table} {
        variable scratch
        set folder [file join $scratch $name]
        file delete -force $folder
        file mkdir $folder
        if {$log ne ""} {
            file copy [committed $log] [file join $folder history.log]
        }
        if {$table ne ""} {
            file copy [committed $table] [file join $folder history.txt]
        }
        return $folder
    }

    # Measure a run folder along the plan of the committed waveforms: the
    # operating point of 01, then the edge at 1 ns
    proc measured {folder} {
        variable description
        variable arc
        variable stack
        set plan [plan $description $arc {start 01 stays {}}]
        return [measure $folder $description $arc $plan 1.8 $stack]
    }

    # Return the state vectors of a plan's walk
    proc vectors {plan} {
        variable description
        return [lmap vertex [dict get $plan walk] {
            vector $description [lindex [dict get $description states] $vertex]
        }]
    }

    # Round a list of seconds to picoseconds
    proc picoseconds {values} {
        return [lmap value $values {format %.3f [expr {$value * 1e12}]}]
    }

    # Spread

    test history-1.1 {the spread with the slowest delay first} -body {
        lassign [spread {287.0 263.6 262.1 259.9}] percent slowest fastest
        list [format %.2f $percent] $slowest $fastest
    } -result {10.43 0 3}

    test history-1.2 {the spread with the slowest delay last} -body {
        lassign [spread {259.9 263.6 262.1 287.0}] percent slowest fastest
        list [format %.2f $percent] $slowest $fastest
    } -result {10.43 3 0}

    test history-1.3 {equal delays spread by nothing, and the first is taken} -body {
        spread {0.25 0.25 0.25}
    } -result {0.0 0 0}

    test history-1.4 {one delay has no spread} -body {
        spread {287.0}
    } -returnCodes error -result {a spread needs two delays or more, not 1}

    test history-1.5 {a delay of zero fails} -body {
        spread {287.0 0}
    } -returnCodes error -result {delay '0' is not a number above zero}

    test history-1.6 {a delay that is no number fails} -body {
        spread {287.0 NaN}
    } -returnCodes error -result {delay 'NaN' is not a number above zero}

    # Plans

    test history-2.1 {the compare walk after 00 ends at the bench's fourth change} -body {
        variable description
        variable arc
        set plan [plan $description $arc {compare 00}]
        list [vectors $plan] [picoseconds [dict get $plan crossings]] [format %.3f [expr {[dict get $plan from] * 1e12}]]
    } -result {{00 01 00 01 11} {1000.000 4000.000 7000.000 10000.000} 9783.333}

    test history-2.2 {the compare walk after 11 ends at the bench's twelfth change} -body {
        variable description
        variable arc
        set plan [plan $description $arc {compare 11}]
        list [vectors $plan] [picoseconds [list [dict get $plan edge] [dict get $plan stop]]]
    } -result {{00 01 00 01 11 01 00 10 00 10 11 01 11} {34000.000 36783.333}}

    test history-2.3 {an idle history holds each stay for its time} -body {
        variable description
        variable arc
        set plan [plan $description $arc {start 10 stays {{11 30e-9} {01 3e-9}}}]
        list [vectors $plan] [picoseconds [dict get $plan crossings]] [sequence $description $plan]
    } -result {{10 11 01 11} {1000.000 31000.000 34000.000} {10 for 1 ns from its operating point, 11 for 30 ns, 01 for 3 ns}}

    test history-2.4 {a history from the operating point of 01 has its edge at the first crossing} -body {
        variable description
        variable arc
        set plan [plan $description $arc {start 01 stays {}}]
        list [vectors $plan] [picoseconds [dict get $plan crossings]] [sequence $description $plan]
    } -result {{01 11} 1000.000 {01 for 1 ns from its operating point}}

    test history-2.5 {a stay of exactly one step is kept} -body {
        variable description
        variable arc
        dict get [plan $description $arc {start 11 stays {{01 3e-9}}}] holds
    } -result 3e-9

    test history-2.6 {a stay just under one step fails} -body {
        variable description
        variable arc
        plan $description $arc {start 11 stays {{01 2.999e-9}}}
    } -returnCodes error -result {a stay of '2.999e-9' s in 01 is shorter than the compare bench's step of 3e-9 s, or no number}

    test history-2.7 {a history that ends in a state other than 01 fails} -body {
        variable description
        variable arc
        plan $description $arc {start 01 stays {{00 3e-9}}}
    } -returnCodes error -result {the history ends in 00, not in 01}

    test history-2.8 {a change of two pairs fails} -body {
        variable description
        variable arc
        plan $description $arc {start 10 stays {{01 3e-9}}}
    } -returnCodes error -result {the history moves 2 pairs from 10 to 01, where each change moves one}

    test history-2.9 {a compare history after a change that the walk lacks fails} -body {
        variable description
        variable arc
        plan $description $arc {compare 10}
    } -returnCodes error -result {the compare bench's walk has 0 changes from 01 to 11 after 10, not one}

    test history-2.12 {a state that is not legal fails} -body {
        variable description
        variable arc
        plan $description $arc {start 2 stays {}}
    } -returnCodes error -result {'2' is no legal state of A B}

    # Stand a walk with the edge twice after the same change in for the
    # compare bench's walk, whose every pair of changes is unique
    test history-2.13 {a compare history that the walk holds twice fails} -setup {
        rename ::abtrack::compare::walk ::historyTest::savedWalk
        proc ::abtrack::compare::walk {description} {
            return {0 1 3 1 0 1 3}
        }
    } -body {
        variable description
        variable arc
        plan $description $arc {compare 00}
    } -cleanup {
        rename ::abtrack::compare::walk {}
        rename ::historyTest::savedWalk ::abtrack::compare::walk
    } -returnCodes error -result {the compare bench's walk has 2 changes from 01 to 11 after 00, not one}

    test history-2.10 {the arc's edges are A_N falling and X falling} -body {
        variable description
        variable arc
        edges $description $arc
    } -result {fall fall}

    test history-2.11 {the stack nodes of dcvs_xor2_1's extracted netlist} -body {
        set netlist [file join $::historyTest::root build extracted abtrack_hd__dcvs_xor2_1.spice]
        if {![file isfile $netlist]} {
            error "$netlist is missing; run signoff extract signoff/hd.toml"
        }
        stack_nodes [::abtrack::margin::subcircuit $netlist]
    } -result {c1 c2 t1 t2}

    # Measurement

    test history-3.1 {a good run gives the delay and the stack nodes before the edge} -body {
        set result [measured [runFolder good good.log good.txt]]
        list [format %.3f [expr {[dict get $result delay] * 1e12}]] [dict get $result nodes] [dict get $result version]
    } -result {300.000 {c1 0.00000000e+00 c2 1.40000000e+00 t1 5.00000000e-01 t2 0.00000000e+00} 45}

    test history-3.2 {a missing log fails} -body {
        measured [runFolder nolog "" good.txt]
    } -returnCodes error -match glob -result {*nolog/history.log: no ngspice log}

    test history-3.3 {a log with an error fails} -body {
        measured [runFolder error error.log good.txt]
    } -returnCodes error -match glob -result {*error/history.log: Error: no such vector v(xdut.t3)}

    test history-3.4 {an unfinished log fails} -body {
        measured [runFolder unfinished unfinished.log good.txt]
    } -returnCodes error -match glob -result {*unfinished/history.log: ngspice did not finish}

    test history-3.5 {a run without hsa compatibility mode fails} -body {
        measured [runFolder plain plain.log good.txt]
    } -returnCodes error -match glob -result {*plain/history.log: ngspice did not start in hsa compatibility mode}

    test history-3.6 {a missing waveform fails} -body {
        measured [runFolder nowave good.log ""]
    } -returnCodes error -match glob -result {*nowave/history.txt: no such waveform file}

    test history-3.7 {a garbled waveform fails} -body {
        measured [runFolder garbled good.log garbled.txt]
    } -returnCodes error -match glob -result {*garbled/history.txt: line 7 holds 'nan', which is not a number}

    test history-3.8 {a waveform that stops early fails} -body {
        measured [runFolder short good.log short.txt]
    } -returnCodes error -match glob -result {*short/history.txt: the waveform ends at 1.4e-09 s, before the stop at 3.783333e-09 s}

    test history-3.9 {an output that never switches fails} -body {
        measured [runFolder stuck good.log stuck.txt]
    } -returnCodes error -match glob -result {*stuck/history.txt: X in 11: 1.8 V at 1.4e-09 s, not within 2.0% of 0 V}

    # Liberty

    test history-4.1 {the project's Liberty gives the arc's cell_fall at 0.2 ns and 0.01 pF} -body {
        variable liberty
        set table [liberty_table $liberty abtrack_hd__dcvs_xor2_1 X A_N B fall]
        set point [interpolate $table 0.2 0.01]
        list [format %.1f [expr {[dict get $point value] * 1e3}]] [dict get $point slews] [dict get $point loads]
    } -result {294.8 {0.1223 0.2819} {0.0071 0.0172}}

    test history-4.2 {the table of the right pin, related pin, when and edge is read} -body {
        dict get [liberty_table [committed small.lib] abtrack_hd__dcvs_xor2_1 X A_N B fall] rows
    } -result {{0.3 0.4 0.6} {0.5 0.6 0.8} {0.9 1.0 1.2}}

    test history-4.3 {interpolation between grid points is bilinear} -body {
        set table [liberty_table [committed small.lib] abtrack_hd__dcvs_xor2_1 X A_N B fall]
        lmap point {{0.15 0.03} {0.3 0.015} {0.12 0.035}} {
            format %.6f [dict get [interpolate $table {*}$point] value]
        }
    } -result {0.600000 0.750000 0.590000}

    test history-4.4 {interpolation on a grid point gives its value} -body {
        set table [liberty_table [committed small.lib] abtrack_hd__dcvs_xor2_1 X A_N B fall]
        lmap point {{0.1 0.01} {0.2 0.02} {0.4 0.04}} {
            format %.6f [dict get [interpolate $table {*}$point] value]
        }
    } -result {0.300000 0.600000 1.200000}

    test history-4.5 {a slew just above the table fails} -body {
        interpolate [liberty_table [committed small.lib] abtrack_hd__dcvs_xor2_1 X A_N B fall] 0.4001 0.02
    } -returnCodes error -result {slew '0.4001' lies outside the table's 0.1000 to 0.4000}

    test history-4.6 {a load just below the table fails} -body {
        interpolate [liberty_table [committed small.lib] abtrack_hd__dcvs_xor2_1 X A_N B fall] 0.2 0.0099
    } -returnCodes error -result {load '0.0099' lies outside the table's 0.0100 to 0.0400}

    test history-4.7 {a missing Liberty fails} -body {
        liberty_table [file join $::historyTest::scratch none.lib] abtrack_hd__dcvs_xor2_1 X A_N B fall
    } -returnCodes error -match glob -result {*none.lib: no such Liberty}

    test history-4.8 {a row with a value missing fails} -body {
        variable scratch
        set text [string map {{"0.5, 0.6, 0.8"} {"0.5, 0.6"}} [readFile [committed small.lib]]]
        liberty_table [writeFile [file join $scratch short_row.lib] $text] abtrack_hd__dcvs_xor2_1 X A_N B fall
    } -returnCodes error -match glob -result {*short_row.lib: abtrack_hd__dcvs_xor2_1: a row of 2 values for 3 loads}

    test history-4.9 {a value that is no number fails} -body {
        variable scratch
        set text [string map {{"0.5, 0.6, 0.8"} {"0.5, x.6, 0.8"}} [readFile [committed small.lib]]]
        liberty_table [writeFile [file join $scratch word.lib] $text] abtrack_hd__dcvs_xor2_1 X A_N B fall
    } -returnCodes error -match glob -result {*word.lib: abtrack_hd__dcvs_xor2_1 values: 'x.6' is not a number}

    test history-4.10 {an arc that the Liberty lacks fails} -body {
        liberty_table [committed small.lib] abtrack_hd__dcvs_xor2_1 X B B_N fall
    } -returnCodes error -match glob -result {*small.lib: abtrack_hd__dcvs_xor2_1: 0 timing groups of X from B when 'B_N', not one}

    test history-4.11 {an arc given twice fails} -body {
        variable scratch
        set text [string map {{related_pin : "A";} {related_pin : "A_N";} {when : "B_N";} {when : "B";}} [readFile [committed small.lib]]]
        liberty_table [writeFile [file join $scratch twice.lib] $text] abtrack_hd__dcvs_xor2_1 X A_N B fall
    } -returnCodes error -match glob -result {*twice.lib: abtrack_hd__dcvs_xor2_1: 2 timing groups of X from A_N when 'B', not one}

    test history-4.13 {a timing group from the same rail under another when is not taken} -body {
        variable scratch
        set text [string map {{related_pin : "A";} {related_pin : "A_N";}} [readFile [committed small.lib]]]
        dict get [liberty_table [writeFile [file join $scratch other_when.lib] $text] abtrack_hd__dcvs_xor2_1 X A_N B fall] rows
    } -result {{0.3 0.4 0.6} {0.5 0.6 0.8} {0.9 1.0 1.2}}

    test history-4.12 {an index that does not rise fails} -body {
        variable scratch
        set text [string map {{index_1 ("0.1000, 0.2000, 0.4000");
                    index_2 ("0.0100, 0.0200, 0.0400");
                    values ("0.3} {index_1 ("0.1000, 0.4000, 0.2000");
                    index_2 ("0.0100, 0.0200, 0.0400");
                    values ("0.3}} [readFile [committed small.lib]]]
        liberty_table [writeFile [file join $scratch falling.lib] $text] abtrack_hd__dcvs_xor2_1 X A_N B fall
    } -returnCodes error -match glob -result {*falling.lib: abtrack_hd__dcvs_xor2_1: index_1 does not rise at 0.2000}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::historyTest
