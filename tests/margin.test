# Keeper margin bench tests

package require tcltest 2.5

namespace eval ::marginTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases margin]
    variable extracted [file join $root build extracted]
    variable limits [file join $root signoff hd.limits.toml]

    # Take the bench from ABTRACK_MARGIN when it is set, so that a changed
    # copy of benches/margin.tcl can be run against these tests
    variable bench [file join $root benches margin.tcl]
    if {[info exists ::env(ABTRACK_MARGIN)] && $::env(ABTRACK_MARGIN) ne ""} {
        set bench [file normalize $::env(ABTRACK_MARGIN)]
    }
    source $bench
    source [file join $root char deck.tcl]
    namespace import ::abtrack::margin::*

    # Make a scratch folder for headers, runs and the ngspice stub
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base abtrack-margin-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "margin: bench $bench, cases in $cases and $scratch"

    proc committed {name} {
        variable cases
        return [file join $cases $name]
    }

    proc generated {name} {
        variable scratch
        return [file join $scratch $name]
    }

    proc writeFile {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    proc readFile {path} {
        return [::abtrack::setup::read_text $path "missing"]
    }

    # Return the extracted netlist of a cell, which make check extracts
    # before the tests run
    proc extractedNetlist {cell} {
        variable extracted
        set path [file join $extracted abtrack_hd__$cell.spice]
        if {![file isfile $path]} {
            error "$path is missing; run signoff extract signoff/hd.toml"
        }
        return $path
    }

    # Write a header as signoff writes one: the models of a corner of the
    # limits file, the temperature and the supply
    proc writeHeader {path name temp vdd} {
        variable limits
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set; it names the folder that holds sky130A"
        }
        set corner [dict get [::abtrack::setup::corners $limits] $name]
        set lines [list "* $name at $temp C and $vdd V, written by tests/margin.test"]
        lappend lines {*}[::abtrack::deck::models [file join $::env(PDK_ROOT) sky130A] $corner]
        lappend lines ".temp $temp" ".param vdd=$vdd"
        return [writeFile $path [join $lines \n]\n]
    }

    # Run the bench with a factor list, restoring the list after
    proc runWith {factors netlist header folder} {
        set kept $::abtrack::margin::factors
        set ::abtrack::margin::factors $factors
        try {
            return [run $netlist $header $folder]
        } finally {
            set ::abtrack::margin::factors $kept
        }
    }

    # Write an ngspice stub that exits with a status after printing a log,
    # or, without one, a swing of 100 for every print line of the deck,
    # which comes as the stub's second argument after -b
    proc stub {status {log ""}} {
        set folder [generated bin]
        file mkdir $folder
        if {$log ne ""} {
            set body "cat '$log'"
        } else {
            set body {sed -n 's/^print \(swing_.*\)$/\1 = 1.000000e+02/p' "$2"; echo ngspice-45 done}
        }
        set path [writeFile [file join $folder ngspice] "#!/bin/sh\n$body\nexit $status\n"]
        file attributes $path -permissions 0755
        return $folder
    }

    # Put the stub first on the search path, and take it off again
    variable searchPath $::env(PATH)
    proc useStub {args} {
        variable searchPath
        set ::env(PATH) [stub {*}$args]:$searchPath
    }

    proc dropStub {} {
        variable searchPath
        set ::env(PATH) $searchPath
    }

    # Run margin.tcl as signoff runs it, with the environment changed by a
    # dict, where an empty value unsets, and return its exit status and output
    proc script {environment} {
        variable bench
        set kept {}
        dict for {name value} $environment {
            dict set kept $name [array get ::env $name]
            if {$value eq ""} {
                unset -nocomplain ::env($name)
            } else {
                set ::env($name) $value
            }
        }
        try {
            set status [catch {exec -ignorestderr tclsh $bench 2>@1} output options]
        } finally {
            dict for {name pair} $kept {
                unset -nocomplain ::env($name)
                array set ::env $pair
            }
        }
        if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
            regsub {\n?child process exited abnormally$} $output {} output
        }
        return [list $status $output]
    }

    # Return the SIGNOFF variables of a run of a netlist in a new folder
    proc signoffEnvironment {name netlist} {
        set folder [generated $name]
        file delete -force $folder
        file mkdir $folder
        return [dict create SIGNOFF_NETLIST $netlist SIGNOFF_HEADER [writeFile [file join $folder header.spice] "* stub header\n"] \
            SIGNOFF_DIR $folder SIGNOFF_CORNER fs_025C_1v80 SIGNOFF_VDD 1.6 SIGNOFF_TEMP -40]
    }

    # Keeper pair

    test margin-1.1 {the keepers of dcvs_xor2_1 are its four fingers} -body {
        keepers [subcircuit [extractedNetlist dcvs_xor2_1]]
    } -result {X3 X6 X7 X9}

    test margin-1.2 {the keepers of dcvs_ao21_1 are its four fingers} -body {
        keepers [subcircuit [extractedNetlist dcvs_ao21_1]]
    } -result {X8 X10 X11 X16}

    test margin-1.3 {a netlist without a keeper pair fails} -body {
        keepers [subcircuit [committed no_keeper_pair.spice]]
    } -returnCodes error \
        -result "abtrack_hd__dcvs_xor2_1: no keeper pair, two pfets on VPWR each gated by the other's drain"

    test margin-1.4 {a netlist with two keeper pairs fails naming both} -body {
        keepers [subcircuit [committed two_keeper_pairs.spice]]
    } -returnCodes error \
        -result "abtrack_hd__dcvs_xor2_1: 2 keeper pairs (X3 and X10, X5 and X20), where the bench needs exactly one"

    # A keeper drawn as fingers may have more fingers on one side, and either
    # side may come first in the netlist
    test margin-1.7 {fingers of unequal count form one pair, nx keeper first} -body {
        keepers [subcircuit [committed uneven_fingers_first.spice]]
    } -result {X1 X3 X2}

    test margin-1.8 {fingers of unequal count form one pair, nxn keeper first} -body {
        keepers [subcircuit [committed uneven_fingers_second.spice]]
    } -result {X1 X3 X2}

    test margin-1.5 {a run without a keeper pair fails before ngspice} -setup {
        useStub 0
    } -body {
        set folder [generated no_keeper_run]
        runWith {1 2} [committed no_keeper_pair.spice] [writeFile [generated stub_header.spice] "*\n"] $folder
    } -cleanup {
        dropStub
    } -returnCodes error \
        -result "abtrack_hd__dcvs_xor2_1: no keeper pair, two pfets on VPWR each gated by the other's drain"

    test margin-1.6 {a cell that is no DCVS cell fails} -body {
        run [extractedNetlist inv_1] [writeFile [generated stub_header.spice] "*\n"] [generated inv_1_run]
    } -returnCodes error -result "abtrack_hd__inv_1 is no DCVS cell of char/abtrack_hd.tcl"

    # Missing and garbled netlists

    test margin-2.1 {a missing netlist fails naming the file} -body {
        run [generated absent.spice] [writeFile [generated stub_header.spice] "*\n"] [generated absent_run]
    } -returnCodes error -result "[generated absent.spice]: no such netlist"

    test margin-2.2 {a netlist cut off before .ends fails} -body {
        subcircuit [committed truncated.spice]
    } -returnCodes error \
        -result "[committed truncated.spice]: subcircuit abtrack_hd__dcvs_xor2_1 has no .ends"

    test margin-2.3 {a keeper without ps fails} -body {
        set netlist [subcircuit [committed keeper_without_ps.spice]]
        scale $netlist [keepers $netlist] 2 copy
    } -returnCodes error -result "abtrack_hd__dcvs_xor2_1: keeper X20 has no ps"

    test margin-2.4 {a missing header fails naming the file} -body {
        run [extractedNetlist dcvs_xor2_1] [generated absent_header.spice] [generated absent_run]
    } -returnCodes error -result "[generated absent_header.spice]: no such header"

    test margin-2.5 {a file of comments alone has no subcircuit} -body {
        subcircuit [writeFile [generated comments.spice] "* comments only\n"]
    } -returnCodes error -result "[generated comments.spice]: no subcircuit"

    test margin-2.6 {a .subckt line without a name fails} -body {
        subcircuit [committed bare_subckt.spice]
    } -returnCodes error -result "[committed bare_subckt.spice]: a .subckt line without a name"

    # Scaling

    # Compare the scaled copy with the committed case whose keepers are doubled in its text, word by word
    # and numbers to a part in 10^9, so that the case also stays a copy of
    # the extracted cell
    test margin-3.1 {doubling matches the committed case with doubled keepers} -body {
        set netlist [subcircuit [extractedNetlist dcvs_xor2_1]]
        set copy [lrange [scale $netlist [keepers $netlist] 2 unused] 1 end-1]
        set doubled [dict get [subcircuit [committed xor2_1_keepers_doubled.spice]] lines]
        set differences {}
        foreach mine $copy theirs $doubled {
            foreach one [split $mine] other [split $theirs] {
                regexp {^(?:\w+=)?(.*)$} $one -> first
                regexp {^(?:\w+=)?(.*)$} $other -> second
                if {[string is double -strict $first] && [string is double -strict $second]} {
                    if {abs($first - $second) > 1e-9 * abs($second)} {
                        lappend differences "$one $other"
                    }
                } elseif {$one ne $other} {
                    lappend differences "$one $other"
                }
            }
        }
        list [llength $copy] [llength $doubled] $differences
    } -result {117 117 {}}

    test margin-3.2 {a copy is renamed and keeps the ports} -body {
        set netlist [subcircuit [extractedNetlist dcvs_xor2_1]]
        set copy [scale $netlist [keepers $netlist] 1.25 abtrack_hd__dcvs_xor2_1_keeper_1p25]
        list [lindex $copy 0] [lindex $copy end] [lsearch -inline -glob $copy {X6 *}]
    } -result [list ".subckt abtrack_hd__dcvs_xor2_1_keeper_1p25 A A_N B B_N VGND VNB VPB VPWR X X_N" \
        ".ends abtrack_hd__dcvs_xor2_1_keeper_1p25" \
        "X6 nx nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0835375 pd=0.95625 as=0.0835375 ps=0.95625 w=0.61875 l=0.15"]

    test margin-3.3 {a factor of zero fails} -body {
        set netlist [subcircuit [extractedNetlist dcvs_xor2_1]]
        scale $netlist [keepers $netlist] 0 copy
    } -returnCodes error -result "keeper factor '0' is not a number above zero"

    test margin-3.4 {a factor listed twice fails} -body {
        runWith {1 2 2.0} [extractedNetlist dcvs_xor2_1] [writeFile [generated stub_header.spice] "*\n"] [generated twice_run]
    } -returnCodes error -result "keeper factor 2.0 is listed twice"

    # Margin pick

    test margin-4.1 {every factor passes, so the largest is the margin} -body {
        pick {{1 1} {1.25 1} {1.5 1} {2 1} {2.5 1} {3 1}}
    } -result 3

    test margin-4.2 {only the smallest factor passes} -body {
        pick {{1 1} {1.25 0} {1.5 0} {2 0} {2.5 0} {3 0}}
    } -result 1

    test margin-4.3 {no factor passes, so the margin is 0} -body {
        pick {{1 0} {1.25 0} {1.5 0} {2 0} {2.5 0} {3 0}}
    } -result 0

    test margin-4.4 {the pick stops at the first failure, though larger factors pass} -body {
        pick {{1 1} {1.25 1} {1.5 0} {2 1} {2.5 1} {3 0}}
    } -result 1.25

    test margin-4.5 {factors in any order are taken from the smallest} -body {
        pick {{3 1} {1 1} {2 0} {1.5 1}}
    } -result 1.5

    test margin-4.6 {a pass that is no boolean fails} -body {
        pick {{1 1} {2 maybe}}
    } -returnCodes error -result "keeper factor 2 has no pass or fail, but 'maybe'"

    test margin-4.7 {no factor at all fails} -body {
        pick {}
    } -returnCodes error -result "no keeper factor to pick from"

    # ngspice output

    test margin-5.1 {a finished log gives each swing} -body {
        swings [committed log_done.txt] {keeper_1 keeper_2}
    } -result {keeper_1 9.999999e+01 keeper_2 -9.99899e+01}

    test margin-5.2 {a log with an error fails on that line} -body {
        swings [committed log_failed.txt] {keeper_1 keeper_2}
    } -returnCodes error -match glob \
        -result "[committed log_failed.txt]: Error: unknown subckt: xkeeper_2 *"

    test margin-5.3 {a log that stops before ngspice finishes fails} -body {
        swings [committed log_unfinished.txt] {keeper_1}
    } -returnCodes error -result "[committed log_unfinished.txt]: ngspice did not finish"

    test margin-5.4 {a missing swing fails naming it} -body {
        swings [committed log_missing_swing.txt] {keeper_1 keeper_2}
    } -returnCodes error -result "[committed log_missing_swing.txt]: no swing_keeper_2"

    test margin-5.5 {a swing that is not a number fails} -body {
        swings [committed log_nan.txt] {keeper_1 keeper_2}
    } -returnCodes error -result "[committed log_nan.txt]: swing_keeper_2 is 'nan', not a finite number"

    test margin-5.6 {a swing printed twice fails} -body {
        swings [committed log_swing_twice.txt] {keeper_1 keeper_2}
    } -returnCodes error -result "[committed log_swing_twice.txt]: swing_keeper_1 printed more than once"

    # Runs on an ngspice stub

    test margin-6.1 {a run picks the margin from the log and writes its start-up file} -setup {
        useStub 0 [committed log_done.txt]
        set kept [array get ::env SPICE_USERINIT_DIR]
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
    } -body {
        set folder [generated stub_run]
        file delete -force $folder
        set header [writeFile [generated stub_header.spice] "*\n"]
        set result [runWith {1 2} [extractedNetlist dcvs_xor2_1] $header $folder]
        set deck [readFile [file join $folder margin.sp]]
        list [figures $result] [readFile [file join $folder .spiceinit]] \
            [regexp -line "^\\.include \"$header\"\$" $deck] [regexp -all -line {^\.subckt } $deck] \
            [regexp -line {^tran 5e-12 \S+ 0 5e-12$} $deck]
    } -cleanup {
        dropStub
        array set ::env $kept
    } -result [list {{dcvs_xor2_1_keeper_margin = 1} {dcvs_xor2_1_swing_at_1 = 9.999999e+01} {dcvs_xor2_1_swing_at_2 = -9.99899e+01}} \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n" 1 2 1]

    test margin-6.2 {a run fails when ngspice exits non-zero} -setup {
        useStub 1 [committed log_done.txt]
    } -body {
        set folder [generated stub_status]
        runWith {1 2} [extractedNetlist dcvs_xor2_1] [writeFile [generated stub_header.spice] "*\n"] $folder
    } -cleanup {
        dropStub
    } -returnCodes error -result "ngspice exited with status 1; see [generated stub_status]/margin.log"

    test margin-6.3 {the script prints the figures and exits 0} -setup {
        useStub 0
    } -body {
        lassign [script [dict merge [signoffEnvironment script_run [extractedNetlist dcvs_xor2_1]] {SPICE_USERINIT_DIR {}}]] status output
        puts $output
        list $status [lsearch -all -inline -glob [split $output \n] {dcvs_xor2_1_*}] \
            [file exists [generated script_run/.spiceinit]]
    } -cleanup {
        dropStub
    } -result [list 0 {{dcvs_xor2_1_keeper_margin = 3} {dcvs_xor2_1_swing_at_1 = 1.000000e+02} {dcvs_xor2_1_swing_at_1p25 = 1.000000e+02} {dcvs_xor2_1_swing_at_1p5 = 1.000000e+02} {dcvs_xor2_1_swing_at_2 = 1.000000e+02} {dcvs_xor2_1_swing_at_2p5 = 1.000000e+02} {dcvs_xor2_1_swing_at_3 = 1.000000e+02}} 1]

    test margin-6.4 {the script leaves the start-up file to SPICE_USERINIT_DIR} -setup {
        useStub 0
    } -body {
        set environment [signoffEnvironment script_userinit [extractedNetlist dcvs_xor2_1]]
        dict set environment SPICE_USERINIT_DIR [generated bin]
        lassign [script $environment] status output
        list $status [file exists [generated script_userinit/.spiceinit]]
    } -cleanup {
        dropStub
    } -result {0 0}

    test margin-6.5 {the script exits non-zero when ngspice does} -setup {
        useStub 2
    } -body {
        lassign [script [signoffEnvironment script_status [extractedNetlist dcvs_xor2_1]]] status output
        list $status [lindex [split $output \n] end]
    } -cleanup {
        dropStub
    } -result [list 1 "margin: ngspice exited with status 2; see [generated script_status]/margin.log"]

    test margin-6.6 {the script exits non-zero without a keeper pair} -setup {
        useStub 0
    } -body {
        lassign [script [signoffEnvironment script_no_keeper [committed no_keeper_pair.spice]]] status output
        list $status [lindex [split $output \n] end]
    } -cleanup {
        dropStub
    } -result {1 {margin: abtrack_hd__dcvs_xor2_1: no keeper pair, two pfets on VPWR each gated by the other's drain}}

    test margin-6.7 {the script needs the SIGNOFF variables} -body {
        script {SIGNOFF_NETLIST {} SIGNOFF_HEADER {} SIGNOFF_DIR {}}
    } -result {1 {margin: SIGNOFF_NETLIST is not set; signoff runs this bench}}

    # A copy passes at a swing of 95 or more
    test margin-6.8 {swings of 95.1 and 95 pass and 94.9 fails} -setup {
        useStub 0 [committed log_swing_bound.txt]
    } -body {
        set result [runWith {1 1.5 2} [committed xor2_1_keepers_doubled.spice] \
            [writeFile [generated stub_header.spice] "*\n"] [generated stub_bound]]
        dict get $result margin
    } -cleanup {
        dropStub
    } -result 1.5

    test margin-6.9 {a swing of 94.9 at the smallest factor gives a margin of 0, though 95.1 follows} -setup {
        useStub 0 [committed log_swing_below_first.txt]
    } -body {
        set result [runWith {1 2} [committed xor2_1_keepers_doubled.spice] \
            [writeFile [generated stub_header.spice] "*\n"] [generated stub_below_first]]
        dict get $result margin
    } -cleanup {
        dropStub
    } -result 0

    test margin-6.10 {a swing one printed digit below 95 fails} -setup {
        useStub 0 [committed log_swing_just_below.txt]
    } -body {
        set result [runWith {1 2} [committed xor2_1_keepers_doubled.spice] \
            [writeFile [generated stub_header.spice] "*\n"] [generated stub_just_below]]
        dict get $result margin
    } -cleanup {
        dropStub
    } -result 0

    # Simulation at the limiting condition, fs, 1.6 V and -40 C

    # Run the drawn cell and the case with doubled keepers on the same three
    # factors. The case at 1 is the drawn cell at 2, so its margin should be
    # half.
    test margin-7.1 {doubled keepers halve the margin} -body {
        set header [writeHeader [generated fs_n40C_1v60.spice] fs_025C_1v80 -40 1.6]
        set factors {1 2 2.5}
        set drawn [runWith $factors [extractedNetlist dcvs_xor2_1] $header [generated drawn]]
        set doubled [runWith $factors [committed xor2_1_keepers_doubled.spice] $header [generated doubled]]
        puts "margin: drawn [join [figures $drawn] {, }]"
        puts "margin: doubled [join [figures $doubled] {, }]"
        set ratio [expr {[dict get $doubled margin] > 0
            ? double([dict get $drawn margin]) / [dict get $doubled margin] : Inf}]
        list [dict get $doubled keepers] [expr {abs($ratio - 2) <= 0.2}]
    } -result {{X3 X6 X7 X9} 1}

    # Run the plain deck of tests/cases/margin/crosscheck.sp with each cell
    # at its margin and at the next factor of the list. Each entry is an
    # instance of the deck, its outputs X and X_N before and after the
    # change, and whether it must flip.
    variable crossChanges {
        xor2_k2_a0    {0 1} {1 0} 1
        xor2_k2p5_a0  {0 1} {1 0} 0
        xor2_k2_a1    {1 0} {0 1} 1
        xor2_k2p5_a1  {1 0} {0 1} 0
        ao21_k2_011   {0 1} {1 0} 1
        ao21_k2p5_011 {0 1} {1 0} 1
        ao21_k2_101   {0 1} {1 0} 1
        ao21_k2p5_101 {0 1} {1 0} 1
        ao21_k2_110   {0 1} {1 0} 1
        ao21_k2p5_110 {0 1} {1 0} 0
    }
    test margin-7.2 {one factor above each margin, the limiting changes stay stuck} -body {
        variable crossChanges
        set folder [generated crosscheck]
        file delete -force $folder
        file mkdir $folder
        writeHeader [file join $folder header.spice] fs_025C_1v80 -40 1.6
        set lines {}
        foreach {cell factors} {dcvs_xor2_1 {2 2.5} dcvs_ao21_1 {2 2.5}} {
            set netlist [subcircuit [extractedNetlist $cell]]
            foreach factor $factors {
                lappend lines {*}[scale $netlist [keepers $netlist] $factor \
                    abtrack_hd__${cell}_keeper_[string map {. p} $factor]]
            }
        }
        writeFile [file join $folder cells.spice] [join $lines \n]\n
        file copy -force [committed crosscheck.sp] [file join $folder crosscheck.sp]
        ::abtrack::margin::simulate $folder crosscheck.sp crosscheck.log
        set text [::abtrack::analyse::check_log [file join $folder crosscheck.log]]

        # Compare each output at the end of the step with the rail that it
        # should stand at, within a tenth of the supply
        set wrong {}
        foreach {name before after flips} $crossChanges {
            set expected [expr {$flips ? $after : $before}]
            set levels {}
            foreach output {x x_n} rail $expected {
                if {![regexp -line "^${name}_${output}_end\\s*=\\s*(\\S+)" $text -> value]} {
                    error "no ${name}_${output}_end in crosscheck.log"
                }
                lappend levels [format "%s %.4g V" [string toupper $output] $value]
                if {abs($value - 1.6 * $rail) > 0.16} {
                    lappend wrong "${name}_$output $value"
                }
            }
            puts [format "margin: %-14s X,X_N %s to %s, %s: %s" $name [join $before ""] [join $after ""] \
                [expr {$flips ? "flips" : "stuck"}] [join $levels {, }]]
        }
        set wrong
    } -result {}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::marginTest
