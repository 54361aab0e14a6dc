# Characteriser tests

package require tcltest 2.5

namespace eval ::charTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases char]
    variable limits [file join $root signoff hd.limits.toml]

    # Use the inv_1 run that the characterisation of make check leaves.
    # The tests that copy it fail where it is missing.
    variable realFolder [file join $root build char tt_025C_1v80 abtrack_hd__inv_1]

    # Take the characteriser from ABTRACK_CHAR when it is set, so that a changed
    # copy of char/ can be run against these tests
    variable char [file join $root char]
    if {[info exists ::env(ABTRACK_CHAR)] && $::env(ABTRACK_CHAR) ne ""} {
        set char [file normalize $::env(ABTRACK_CHAR)]
    }
    variable setupPath [file join $char abtrack_hd.tcl]
    foreach part {setup measure deck analyse} {
        source [file join $char $part.tcl]
    }
    source [file join $char characterise.tcl]
    namespace import ::abtrack::measure::*

    # Make a scratch folder for variants and copied runs
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base abtrack-char-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "char: characteriser $char, cases in $cases and $scratch"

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

    # Compare numbers, or nested lists of them, to a part in 10^9
    proc near {expected actual} {
        if {[llength $expected] != [llength $actual]} {
            return 0
        }
        if {[llength $expected] > 1} {
            foreach first $expected second $actual {
                if {![near $first $second]} {
                    return 0
                }
            }
            return 1
        }
        if {![string is double -strict $actual]} {
            return 0
        }
        return [expr {abs($actual - $expected) <= 1e-9 * abs($expected) + 1e-30}]
    }
    customMatch near ::charTest::near

    # Write char/abtrack_hd.tcl after a script changes the dict in variable setup
    proc variant {name script} {
        variable setupPath
        set setup [::abtrack::setup::read_dict $setupPath setup]
        eval $script
        set text "# Variant of char/abtrack_hd.tcl written by tests/char.test\n"
        dict for {key value} $setup {
            append text [list $key $value] \n
        }
        return [writeFile [generated $name.tcl] $text]
    }

    # Replace one arc of a cell in variable setup of the caller
    proc setArc {cell index arc} {
        upvar 1 setup setup
        set arcs [dict get $setup cells $cell arcs]
        dict set setup cells $cell arcs [lreplace $arcs $index $index $arc]
    }

    proc loadSetup {path} {
        variable root
        return [::abtrack::setup::load $path $root]
    }

    # Copy one point of the inv_1 run into a scratch folder.
    # The point is slew 4, load 2 of the full grid; it runs here as a grid of
    # one slew and one load, so its waveform takes the name s0_1_1.txt.
    proc pointFolder {name} {
        variable realFolder
        set folder [generated $name]
        file mkdir $folder
        file copy [file join $realFolder s0_4_2.txt] [file join $folder s0_1_1.txt]
        file copy [file join $realFolder deck.log] [file join $folder deck.log]
        return $folder
    }

    proc pointSetup {} {
        variable setupPath
        set setup [loadSetup $setupPath]
        dict set setup slews {0.1223}
        dict set setup loads {0.0012}
        dict set setup capacitance_point {1 1}
        return $setup
    }

    proc runInv {folder setup} {
        return [::abtrack::analyse::run $folder $setup abtrack_hd__inv_1 \
            [dict get $setup corners tt_025C_1v80]]
    }

    # Return the value of a piecewise linear waveform, given as time value pairs, at a time
    proc pwl {points time} {
        set previous {}
        foreach {t v} $points {
            if {$time <= $t} {
                if {$previous eq ""} {
                    return $v
                }
                lassign $previous t0 v0
                return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
            }
            set previous [list $t $v]
        }
        return [lindex $points end]
    }

    # Cell Y = A & (B | C) for the fold: arc 0, from A, has three side states,
    # sweeps 0 to 2; sweeps 3 and 4 raise B and C
    variable fakeCell {
        supplies {VGND VNB VPB VPWR}
        inputs {A B C}
        pairs {}
        functions {Y {A & (B | C)}}
        arcs {
            {Y A {B | C}}
            {Y B {A & !C}}
            {Y C {A & !B}}
        }
    }

    # Write a fake run of the cell at vdd 1 V on a grid of two slews and two
    # loads. Each sweep gets an output delay and 20-80 slew in ps and a steady
    # supply current in uA, the same at every point and on both edges.
    proc fakeRun {name figures} {
        variable fakeCell
        set folder [generated $name]
        file mkdir $folder
        set description [::abtrack::setup::check_cell fake fake $fakeCell]
        set setup [dict create slews {0.06 0.12} loads {0.001 0.002} capacitance_point {1 1} \
            cells [dict create fake $description]]
        set vectors [::abtrack::deck::vectors $description]

        # Log with zero leakage
        set log {}
        for {set index 0} {$index < [llength [dict get $description states]]} {incr index} {
            append log "leakage_$index = 0\n"
        }
        append log "ngspice-45 done\n"
        writeFile [file join $folder deck.log] $log

        set sweepIndex 0
        foreach sweep [dict get $description sweeps] {
            lassign [dict get $figures $sweepIndex] delay slew current
            set delay [expr {$delay * 1e-12}]
            set outputRamp [expr {$slew * 1e-12 / 0.6}]
            set current [expr {$current * 1e-6}]
            set state [dict get $sweep state]
            set raised $state
            dict set raised [lindex [dict get $sweep group] 0] 1
            set function [dict get $description functions Y]
            set before [::abtrack::setup::evaluate $function $state Y]
            set after [::abtrack::setup::evaluate $function $raised Y]
            set slewIndex 0
            foreach slewValue [dict get $setup slews] {
                incr slewIndex
                set ramp [::abtrack::deck::ramp $slewValue]
                set loadIndex 0
                foreach load [dict get $setup loads] {
                    incr loadIndex
                    set window [::abtrack::deck::window $ramp [expr {$load * 1e-12}]]
                    set ton 2e-11
                    set toff [expr {$ton + $window}]
                    set stop [expr {$toff + $window}]

                    # Centre each output edge a delay after the input's 50% point
                    set first [expr {$ton + $ramp / 2 + $delay}]
                    set second [expr {$toff + $ramp / 2 + $delay}]
                    set half [expr {$outputRamp / 2}]
                    set waves {}
                    foreach input {A B C} {
                        set low [dict get $state $input]
                        set high [dict get $raised $input]
                        dict set waves v([string tolower $input]) [list 0 $low $ton $low \
                            [expr {$ton + $ramp}] $high $toff $high [expr {$toff + $ramp}] $low $stop $low]
                    }
                    dict set waves v(y) [list 0 $before [expr {$first - $half}] $before \
                        [expr {$first + $half}] $after [expr {$second - $half}] $after \
                        [expr {$second + $half}] $before $stop $before]
                    foreach silent {i(va) i(vb) i(vc) i(vvpb)} {
                        dict set waves $silent [list 0 0 $stop 0]
                    }
                    dict set waves i(vvpwr) [list 0 [expr {-$current}] $stop [expr {-$current}]]

                    # Sample at every corner of every waveform
                    set times {}
                    dict for {vector points} $waves {
                        foreach {time value} $points {
                            lappend times $time
                        }
                    }
                    set text "time [join $vectors { }]\n"
                    foreach time [lsort -real -unique $times] {
                        set row [list [format %.12e $time]]
                        foreach vector $vectors {
                            lappend row [format %.12e [pwl [dict get $waves $vector] $time]]
                        }
                        append text [join $row { }] \n
                    }
                    writeFile [file join $folder [::abtrack::deck::data_file $sweepIndex $slewIndex $loadIndex]] $text
                }
            }
            incr sweepIndex
        }
        set result [::abtrack::analyse::run $folder $setup fake [dict create name fake vdd 1.0]]
        return [dict get $result arcs 0]
    }

    # Crossings and thresholds

    test char-1.1 {a falling output just past 50% gives the interpolated delay} -body {
        delay {0 1 2 2.1 3} {0 0 1 1 1} {1 1 0.51 0.49 0.49} 1.0 {rise fall} 0 3
    } -match near -result 0.55

    test char-1.2 {a rising output just past 50% gives the interpolated delay} -body {
        delay {0 1 2 2.1 3} {1 1 0 0 0} {0 0 0.49 0.51 0.51} 1.0 {fall rise} 0 3
    } -match near -result 0.55

    test char-1.3 {an output that stops just short of 50% has no delay} -body {
        delay {0 1 2 2.1 3} {0 0 1 1 1} {1 1 0.51 0.501 0.501} 1.0 {rise fall} 0 3
    } -returnCodes error -result {output: no fall through 0.5 V between 0 s and 3 s}

    test char-1.4 {an input that stops just short of 50% has no delay} -body {
        delay {0 1 2 2.1 3} {1 1 0.501 0.501 0.501} {0 0 0.49 0.51 0.51} 1.0 {fall rise} 0 3
    } -returnCodes error -result {input: no fall through 0.5 V between 0 s and 3 s}

    test char-1.5 {a sample exactly on the level is a crossing on either edge} -body {
        list [crossings {0 1 2 3} {0 0.25 0.5 0.5} 0.5 rise 0 3] \
            [crossings {0 1 2 3} {1 0.75 0.5 0.5} 0.5 fall 0 3]
    } -match near -result {2 2}

    test char-1.6 {an output that crosses before the input gives a negative delay} -body {
        delay {0 1 1.1 1.3 2 3} {0 0 0.1 0.3 1 1} {1 1 1 0 0 0} 1.0 {rise fall} 0 3
    } -match near -result -0.3

    test char-1.7 {a glitch earlier in the window does not become the delay} -body {
        delay {0 0.5 1 1.5 2 2.5 3} {0 0 0 0.5 1 1 1} {1 0 1 1 1 0 0} 1.0 {rise fall} 0 3
    } -match near -result 0.75

    test char-1.8 {a crossing outside the window is left out} -body {
        list [crossings {0 1 2 3 4} {0 1 0 1 1} 0.5 rise 0 1.2] \
            [crossings {0 1 2 3 4} {0 1 0 1 1} 0.5 rise 0.5 4]
    } -match near -result {0.5 2.5}

    test char-1.9 {a rising output just past 20% and 80% gives the interpolated slew} -body {
        slew {0 1 1.1 2 2.1 3} {0 0.19 0.21 0.79 0.81 1} 1.0 rise 0 3
    } -match near -result 1.0

    test char-1.10 {a falling output just past 80% and 20% gives the interpolated slew} -body {
        slew {0 1 1.1 2 2.1 3} {1 0.81 0.79 0.21 0.19 0} 1.0 fall 0 3
    } -match near -result 1.0

    test char-1.11 {the slew thresholds scale with the supply} -body {
        slew {0 1 2 3} {0 0.18 1.62 1.8} 1.8 rise 0 3
    } -match near -result 0.75

    test char-1.12 {a rising output that stops just short of 80% has no slew} -body {
        slew {0 1 1.1 2 2.1 3} {0 0.19 0.21 0.79 0.799 0.799} 1.0 rise 0 3
    } -returnCodes error -result {output: no rise through 0.8 V between 0 s and 3 s}

    test char-1.13 {a falling output that stops just short of 20% has no slew} -body {
        slew {0 1 1.1 2 2.1 3} {1 0.81 0.79 0.21 0.201 0.201} 1.0 fall 0 3
    } -returnCodes error -result {output: no fall through 0.2 V between 0 s and 3 s}

    test char-1.14 {a rising output that starts just above 20% has no slew} -body {
        slew {0 1 2 3} {0.201 0.5 0.9 1} 1.0 rise 0 3
    } -returnCodes error -result {output: no rise through 0.2 V between 0 s and 1.75 s}

    test char-1.15 {a glitch before a falling edge does not become the slew} -body {
        slew {0 1 2 3 4 5} {1 0.1 1 1 0 0} 1.0 fall 0 5
    } -match near -result 0.6

    test char-1.16 {settled takes levels just inside the 2% band} -body {
        list [settled {0 1 2} {0 0.9 0.981} 1.0 1.0 0.02 2 out] \
            [settled {0 1 2} {1 0.1 0.019} 0.0 1.0 0.02 2 out]
    } -result {0.981 0.019}

    test char-1.17 {settled refuses a high level just outside the 2% band} -body {
        settled {0 1 2} {0 0.9 0.979} 1.0 1.0 0.02 2 out
    } -returnCodes error -result {out: 0.979 V at 2 s, not within 2.0% of 1 V}

    test char-1.18 {settled refuses a low level just outside the 2% band} -body {
        settled {0 1 2} {1 0.1 0.021} 0.0 1.0 0.02 2 out
    } -returnCodes error -result {out: 0.021 V at 2 s, not within 2.0% of 0 V}

    test char-1.19 {settled follows the share it is given} -body {
        list [settled {0 1 2} {0 0.9 0.95} 1.0 1.0 0.1 2 out] \
            [catch {settled {0 1 2} {0 0.9 0.95} 1.0 1.0 0.01 2 out} message] $message
    } -result {0.95 1 {out: 0.95 V at 2 s, not within 1.0% of 1 V}}

    test char-1.20 {settled looks at the last sample at or before the time} -body {
        settled {0 1 2} {0 1 0} 1.0 1.0 0.02 1.5 out
    } -result 1

    # The rise lies 1.1e-16 s past the window's end, which rounds to the end
    # itself, so only the test on the segment's start keeps it out
    test char-1.21 {a crossing in the segment that starts at the window end is left out} -body {
        crossings {0 1 2} {0 0.49999999999999994 1} 0.5 rise 0 1
    } -result {}

    # Worst of the side states

    test char-2.1 {worst returns the greatest and its index, greatest last} -body {
        worst {0.1 0.3}
    } -result {0.3 1}

    test char-2.2 {worst returns the greatest and its index, greatest first} -body {
        worst {0.3 0.1 0.2}
    } -result {0.3 0}

    test char-2.3 {worst returns the first of equal values} -body {
        list [worst {0.2 0.2}] [worst {0.1 0.2 0.2}]
    } -result {{0.2 0} {0.2 1}}

    test char-2.4 {worst refuses a value that is not a number} -body {
        worst {0.1 slow 0.2}
    } -returnCodes error -result {'slow' is not a number}

    test char-2.5 {worst refuses an empty list} -body {
        worst {}
    } -returnCodes error -result {no values to pick the worst of}

    test char-2.6 {worst refuses NaN} -body {
        worst {NaN 0.1}
    } -returnCodes error -result {'NaN' is not a number}

    test char-2.7 {the tables take the first side state where it is the slowest} -body {
        set arc [fakeRun fold_first {
            0 {40 30 20}
            1 {20 15 10}
            2 {30 20 15}
            3 {25 20 10}
            4 {25 20 10}
        }]
        list [dict get $arc cell_rise] [dict get $arc rise_transition] [dict get $arc rise_power] \
            [dict get $arc cell_fall] [dict get $arc fall_power]
    } -match near -result {
        {{0.04 0.04} {0.04 0.04}}
        {{0.03 0.03} {0.03 0.03}}
        {{0.0246 0.0252} {0.0286 0.0292}}
        {{0.04 0.04} {0.04 0.04}}
        {{0.0256 0.0272} {0.0296 0.0312}}
    }

    test char-2.8 {the tables take a later side state where it is the slowest} -body {
        set arc [fakeRun fold_later {
            0 {20 15 10}
            1 {45 35 15}
            2 {30 20 25}
            3 {25 20 10}
            4 {25 20 10}
        }]
        list [dict get $arc cell_rise] [dict get $arc rise_transition] [dict get $arc rise_power] \
            [dict get $arc cell_fall] [dict get $arc fall_power]
    } -match near -result {
        {{0.045 0.045} {0.045 0.045}}
        {{0.035 0.035} {0.035 0.035}}
        {{0.031 0.032} {0.036 0.037}}
        {{0.045 0.045} {0.045 0.045}}
        {{0.032 0.034} {0.037 0.039}}
    }

    # Integral, charge and energy

    test char-3.1 {a constant over a window clipped at both ends} -body {
        ::abtrack::measure::integral {0 1 2 3} {2 2 2 2} 0.5 2.5
    } -match near -result 4.0

    test char-3.2 {a triangle over its whole base} -body {
        ::abtrack::measure::integral {0 1 2} {0 1 0} 0 2
    } -match near -result 1.0

    test char-3.3 {a triangle clipped to the middle half of its base} -body {
        ::abtrack::measure::integral {0 1 2} {0 1 0} 0.5 1.5
    } -match near -result 0.75

    test char-3.4 {a ramp clipped inside one segment} -body {
        ::abtrack::measure::integral {0 4} {0 4} 1 3
    } -match near -result 4.0

    test char-3.5 {a window outside the samples gives nothing} -body {
        list [::abtrack::measure::integral {0 1 2} {1 1 1} 3 4] \
            [::abtrack::measure::integral {1 2 3} {1 1 1} 0 1]
    } -result {0.0 0.0}

    test char-3.6 {a source that drives its node up delivers a positive charge} -body {
        charge {0 1e-9 2e-9} {-2e-6 -2e-6 -2e-6} 2.0 0 1e-9
    } -match near -result 1e-15

    test char-3.7 {a source that pulls its node down delivers a negative charge} -body {
        charge {0 1e-9 2e-9} {2e-6 2e-6 2e-6} 2.0 0 1e-9
    } -match near -result -1e-15

    test char-3.8 {the charge of a triangle pulse over the swing} -body {
        charge {0 1e-10 2e-10 3e-10} {0 -4e-5 0 0} 2.0 0 3e-10
    } -match near -result 2e-15

    test char-3.9 {energy sums the supplies} -body {
        energy {0 1e-9 2e-9} {{-5e-5 -5e-5 -5e-5} {-1e-6 -1e-6 -1e-6}} 2.0 0 1e-9 0 0
    } -match near -result 1.02e-13

    test char-3.10 {energy takes off the C V^2 of the charged loads} -body {
        energy {0 1e-9 2e-9} {{-5e-5 -5e-5 -5e-5} {0 0 0}} 2.0 0 1e-9 0 1e-14
    } -match near -result 6e-14

    test char-3.11 {energy takes off the leakage over the window} -body {
        energy {0 1e-9 2e-9} {{-5e-5 -5e-5 -5e-5} {0 0 0}} 2.0 0 1e-9 2e-6 0
    } -match near -result 9.8e-14

    test char-3.12 {energy over a clipped window less leakage and C V^2} -body {
        energy {0 1e-9 2e-9 3e-9} {{0 -5e-5 -5e-5 0} {0 0 0 0}} 2.0 1e-9 2e-9 2e-6 1e-14
    } -match near -result 5.8e-14

    # Missing and garbled ngspice output

    test char-4.1 {a good table reads by column} -body {
        set table [read_table [committed table_good.txt] {v(a) v(y)}]
        list [column $table time] [column $table v(y)]
    } -result {{0 1e-10 2e-10} {1.8 1.2 0}}

    test char-4.2 {a missing table fails} -body {
        read_table [generated absent.txt]
    } -returnCodes error -result "[generated absent.txt]: no such waveform file"

    test char-4.3 {an empty table fails} -body {
        read_table [committed table_empty.txt]
    } -returnCodes error -result "[committed table_empty.txt]: 0 lines, too few for a waveform"

    test char-4.4 {a header without time fails} -body {
        read_table [committed table_no_time.txt]
    } -returnCodes error -result "[committed table_no_time.txt]: the first column is 'index', not time"

    test char-4.5 {columns other than the expected ones fail} -body {
        read_table [committed table_good.txt] {v(a) v(z)}
    } -returnCodes error \
        -result "[committed table_good.txt]: columns 'time v(a) v(y)' differ from 'time v(a) v(z)'"

    test char-4.6 {a short row fails} -body {
        read_table [committed table_short_row.txt] {v(a) v(y)}
    } -returnCodes error -result "[committed table_short_row.txt]: line 3 has 2 fields, not 3"

    test char-4.7 {a nan field fails} -body {
        read_table [committed table_nan.txt] {v(a) v(y)}
    } -returnCodes error -result "[committed table_nan.txt]: line 3 holds 'nan', which is not a number"

    test char-4.8 {a garbage field fails} -body {
        read_table [committed table_garbage.txt] {v(a) v(y)}
    } -returnCodes error \
        -result "[committed table_garbage.txt]: line 3 holds 'garbage', which is not a number"

    test char-4.9 {time going back fails} -body {
        read_table [committed table_time_back.txt] {v(a) v(y)}
    } -returnCodes error -result "[committed table_time_back.txt]: time goes back at line 4"

    test char-4.10 {a column that is not there fails} -body {
        column [read_table [committed table_good.txt]] v(b)
    } -returnCodes error -result "[committed table_good.txt]: no column v(b)"

    test char-4.11 {a finished log passes} -body {
        string length [::abtrack::analyse::check_log [committed log_done.txt]]
    } -result [file size [committed log_done.txt]]

    test char-4.12 {a missing log fails} -body {
        ::abtrack::analyse::check_log [generated absent.log]
    } -returnCodes error -result "[generated absent.log]: no ngspice log"

    test char-4.13 {a log with an Error line fails} -body {
        ::abtrack::analyse::check_log [committed log_error.txt]
    } -returnCodes error \
        -result "[committed log_error.txt]: Error: unknown subckt: xdut a vgnd vnb vpb vpwr y abtrack_hd__inv_1"

    test char-4.14 {a log with Timestep too small fails} -body {
        ::abtrack::analyse::check_log [committed log_timestep.txt]
    } -returnCodes error -match glob \
        -result "[committed log_timestep.txt]: doAnalyses: TRAN:  Timestep too small; time = 1.23e-10*"

    test char-4.15 {a log without ngspice-45 done fails} -body {
        ::abtrack::analyse::check_log [committed log_unfinished.txt]
    } -returnCodes error -result "[committed log_unfinished.txt]: ngspice did not finish"

    test char-4.16 {leakage reads each state once} -body {
        ::abtrack::analyse::leakage "leakage_1 = 2e-12\nleakage_0 = 1e-13\nngspice-45 done" 2 inv
    } -result {1e-13 2e-12}

    test char-4.17 {leakage fails on a missing state} -body {
        ::abtrack::analyse::leakage "leakage_0 = 1e-13\nngspice-45 done" 2 inv
    } -returnCodes error -result {inv: no leakage_1 in the log}

    test char-4.18 {leakage fails on a state printed twice} -body {
        ::abtrack::analyse::leakage "leakage_0 = 1e-13\nleakage_1 = 2e-12\nleakage_0 = 1e-13" 2 inv
    } -returnCodes error -result {inv: leakage_0 is printed twice}

    test char-4.19 {leakage fails on a value that is not a number} -body {
        list [catch {::abtrack::analyse::leakage "leakage_0 = 1e-13\nleakage_1 = garbage" 2 inv} first] \
            $first [catch {::abtrack::analyse::leakage "leakage_0 = nan\nleakage_1 = 2e-12" 2 inv} second] \
            $second
    } -result {1 {inv: leakage_1 is 'garbage', not a number} 1 {inv: leakage_0 is 'nan', not a number}}

    test char-4.20 {leakage fails on a state beyond the count} -body {
        ::abtrack::analyse::leakage "leakage_0 = 1e-13\nleakage_1 = 2e-12\nleakage_2 = 3e-12" 2 inv
    } -returnCodes error -result {inv: 3 leakage states printed, not 2}

    test char-4.21 {leakage fails on inf, as read_table does} -body {
        ::abtrack::analyse::leakage "leakage_0 = inf\nleakage_1 = 2e-12" 2 inv
    } -returnCodes error -result {inv: leakage_0 is 'inf', not a number}

    test char-4.22 {a run with its waveform deleted fails} -body {
        set folder [pointFolder deleted]
        file delete [file join $folder s0_1_1.txt]
        runInv $folder [pointSetup]
    } -returnCodes error -result "[generated deleted/s0_1_1.txt]: no such waveform file"

    test char-4.23 {a run with its waveform cut inside a line fails} -body {
        set folder [pointFolder cut_line]
        set path [file join $folder s0_1_1.txt]
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set partial [lrange [regexp -all -inline {\S+} [lindex $lines 150]] 0 2]
        writeFile $path [join [concat [lrange $lines 0 149] [list [join $partial { }]]] \n]
        runInv $folder [pointSetup]
    } -returnCodes error -result "[generated cut_line/s0_1_1.txt]: line 151 has 3 fields, not 6"

    test char-4.24 {a run with its waveform cut after the last edge fails} -body {
        set folder [pointFolder cut_tail]
        set path [file join $folder s0_1_1.txt]
        set channel [open $path r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        writeFile $path [join [lrange $lines 0 end-20] \n]\n
        runInv $folder [pointSetup]
    } -returnCodes error -match glob -result "[generated cut_tail/s0_1_1.txt]: *"

    test char-4.25 {a run with its log deleted fails} -body {
        set folder [pointFolder no_log]
        file delete [file join $folder deck.log]
        runInv $folder [pointSetup]
    } -returnCodes error -result "[generated no_log/deck.log]: no ngspice log"

    test char-4.26 {a copy of the full inv_1 run with one waveform deleted fails} -body {
        set folder [generated full_deleted]
        file copy $realFolder $folder
        file delete [file join $folder s0_4_2.txt]
        runInv $folder [loadSetup $setupPath]
    } -returnCodes error -result "[generated full_deleted/s0_4_2.txt]: no such waveform file"

    # Setup

    test char-5.1 {the setup gives the sweeps of each cell} -body {
        set setup [loadSetup $setupPath]
        lmap cell {inv_1 dcvs_xor2_1 dcvs_ao21_1} {
            llength [dict get $setup cells abtrack_hd__$cell sweeps]
        }
    } -result {1 4 5}

    test char-5.2 {the setup gives each arc its sense} -body {
        set setup [loadSetup $setupPath]
        lmap cell {inv_1 dcvs_xor2_1 dcvs_ao21_1} {
            set senses [dict get $setup cells abtrack_hd__$cell senses]
            list [dict size $senses] [lsort -unique [dict values $senses]]
        }
    } -result {{1 negative_unate} {8 positive_unate} {6 positive_unate}}

    test char-5.3 {a when that allows a state where the arc holds still fails} -body {
        loadSetup [variant when_wide {setArc abtrack_hd__dcvs_ao21_1 2 {X B1 {}}}]
    } -returnCodes error \
        -result {abtrack_hd__dcvs_ao21_1: the when of the arc to X from B1 allows A1=1 A1_N=0 A2=1 A2_N=0, where the arc does not switch}

    test char-5.4 {an arc to an unknown output fails} -body {
        loadSetup [variant arc_output {setArc abtrack_hd__inv_1 0 {Z A {}}}]
    } -returnCodes error \
        -result "[generated arc_output.tcl]: abtrack_hd__inv_1 arc 0 names output Z, which has no function"

    test char-5.5 {an arc from an unknown input fails} -body {
        loadSetup [variant arc_input {setArc abtrack_hd__inv_1 0 {Y B {}}}]
    } -returnCodes error \
        -result "[generated arc_input.tcl]: abtrack_hd__inv_1 arc 0 names input B, which is not an input"

    test char-5.6 {a function with ^ fails} -body {
        loadSetup [variant caret {dict set setup cells abtrack_hd__dcvs_xor2_1 functions X {A ^ B}}]
    } -returnCodes error -result {abtrack_hd__dcvs_xor2_1 X: '^' is not one of ! & | ( ) or a name}

    test char-5.7 {a pairs list of odd length fails} -body {
        loadSetup [variant odd_pairs {dict set setup cells abtrack_hd__dcvs_xor2_1 pairs {A A_N B}}]
    } -returnCodes error -result "[generated odd_pairs.tcl]: abtrack_hd__dcvs_xor2_1 has an odd pairs list"

    test char-5.8 {slews that do not rise fail} -body {
        loadSetup [variant flat_slews {dict set setup slews {0.01 0.023 0.023 0.1223 0.2819 0.6495 1.5}}]
    } -returnCodes error -result "[generated flat_slews.tcl]: slews must rise from above zero, and '0.023' does not"

    test char-5.9 {a verilog_point beyond the grid fails} -body {
        loadSetup [variant point_beyond {dict set setup verilog_point {8 4}}]
    } -returnCodes error \
        -result "[generated point_beyond.tcl]: verilog_point must be a slew and a load index, counted from 1"

    test char-5.10 {a verilog_point counted from zero fails} -body {
        loadSetup [variant point_zero {dict set setup verilog_point {4 0}}]
    } -returnCodes error \
        -result "[generated point_zero.tcl]: verilog_point must be a slew and a load index, counted from 1"

    test char-5.11 {the limits file gives the three Liberty corners} -body {
        set corners [::abtrack::setup::corners $limits]
        lmap name {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
            lmap key {process vdd temp} {dict get $corners $name $key}
        }
    } -result {{tt 1.8 25} {ss 1.6 100} {ff 1.95 -40}}

    test char-5.12 {the setup keeps the corners that it names} -body {
        dict keys [dict get [loadSetup $setupPath] corners]
    } -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}

    test char-5.13 {a corner line that is not key = value fails} -body {
        ::abtrack::setup::corners [committed limits_bad_line.toml]
    } -returnCodes error -result "[committed limits_bad_line.toml]: line 7 in a corner is not key = value: vdd 1.8"

    test char-5.14 {a corner without vdd fails} -body {
        ::abtrack::setup::corners [committed limits_no_vdd.toml]
    } -returnCodes error -result "[committed limits_no_vdd.toml]: corner ss_100C_1v60 has no vdd"

    # Input waveform

    test char-5.21 {a configuration's waveform is read as time and share pairs} -body {
        ::abtrack::setup::waveform [committed waveform_good.toml]
    } -result {{0 0} {0.06 0.02} {0.35 0.1} {0.58 0.2} {1.07 0.5} {1.58 0.8} {1.86 0.9} {2.44 0.98} {2.68 1}}

    test char-5.22 {a configuration without a waveform gives the straight ramp} -body {
        ::abtrack::setup::waveform [committed waveform_none.toml]
    } -result {{0 0} {1 1}}

    test char-5.23 {a waveform key outside the models table is not taken} -body {
        ::abtrack::setup::waveform [committed waveform_other_table.toml]
    } -result {{0 0} {1 1}}

    test char-5.24 {a waveform point that is not a number fails} -body {
        ::abtrack::setup::waveform [committed waveform_garbled.toml]
    } -returnCodes error -result "[committed waveform_garbled.toml]: 'x' in the waveform is not a number"

    test char-5.25 {a waveform that stops short of the whole swing fails} -body {
        ::abtrack::setup::waveform [committed waveform_short.toml]
    } -returnCodes error -result "[committed waveform_short.toml]: the waveform must run from share 0 to share 1"

    test char-5.26 {a waveform that goes back in time fails} -body {
        ::abtrack::setup::waveform [committed waveform_back.toml]
    } -returnCodes error -result "[committed waveform_back.toml]: the waveform goes back at \[0.4, 0.7\]"

    test char-5.33 {a waveform with two points at one time fails} -body {
        ::abtrack::setup::waveform [committed waveform_still.toml]
    } -returnCodes error -result "[committed waveform_still.toml]: the waveform goes back at \[0.5, 0.6\]"

    test char-5.27 {a second waveform fails} -body {
        ::abtrack::setup::waveform [committed waveform_twice.toml]
    } -returnCodes error -result "[committed waveform_twice.toml]: line 4 gives a second waveform"

    test char-5.28 {a waveform over two lines fails} -body {
        ::abtrack::setup::waveform [committed waveform_split.toml]
    } -returnCodes error -result "[committed waveform_split.toml]: line 3: the waveform is not one line of \[time, share\] pairs"

    test char-5.29 {a missing configuration fails} -body {
        ::abtrack::setup::waveform [committed nokit.toml]
    } -returnCodes error -result "[committed nokit.toml]: no such configuration"

    test char-5.30 {the straight ramp takes the slew over 0.6 in all} -body {
        set edge [::abtrack::setup::edge {{0 0} {1 1}} 0.6e-9]
        list [dict get $edge points] [dict get $edge duration]
    } -match near -result {{{0 0} {1e-9 1}} 1e-9}

    test char-5.31 {a waveform is scaled so that 20% to 80% of the swing takes the slew} -body {
        set edge [::abtrack::setup::edge [::abtrack::setup::waveform [committed waveform_good.toml]] 2e-9]
        list [lindex [dict get $edge points] 3] [lindex [dict get $edge points] 5] [dict get $edge duration]
    } -match near -result {{1.16e-9 0.2} {3.16e-9 0.8} 5.36e-9}

    test char-5.32 {the 20% and 80% points are found between waveform points} -body {
        set edge [::abtrack::setup::edge {{1 0} {2 0.4} {3 1}} 7e-10]
        dict get $edge points
    } -match near -result {{0 0} {6e-10 0.4} {1.2e-9 1}}

    # Regression of a real point

    proc realResults {} {
        variable realFolder
        set channel [open [file join $realFolder results.tcl] r]
        set result [read $channel]
        close $channel
        return $result
    }

    test char-6.1 {one point of the inv_1 run alone gives the cell_fall of the full run} -body {
        set result [runInv [pointFolder point] [pointSetup]]
        near [lindex [dict get [realResults] arcs 0 cell_fall] 3 1] [dict get $result arcs 0 cell_fall]
    } -result 1

    test char-6.2 {a copy of the full inv_1 run gives the tables of its results.tcl} -body {
        set folder [generated full]
        file copy $realFolder $folder
        set result [runInv $folder [loadSetup $setupPath]]
        set tables {}
        foreach table {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            lappend tables [near [dict get [realResults] arcs 0 $table] [dict get $result arcs 0 $table]]
        }
        set tables
    } -result {1 1 1 1 1 1}

    # Driver and deck checks

    test char-7.1 {a netlist without the cell's subcircuit fails} -body {
        set path [writeFile [generated other.spice] "* other cell\n.subckt other A Y\n.ends\n"]
        ::abtrack::characterise::ports $path abtrack_hd__inv_1
    } -returnCodes error -result "[generated other.spice]: no subcircuit abtrack_hd__inv_1"

    test char-7.2 {a missing netlist fails} -body {
        ::abtrack::characterise::ports [generated absent.spice] abtrack_hd__inv_1
    } -returnCodes error -match glob -result {*no such netlist*}

    test char-7.3 {ports in another order pass, and a missing or extra port fails} -body {
        set description [dict get [loadSetup $setupPath] cells abtrack_hd__inv_1]
        list [::abtrack::characterise::check_ports inv {Y VPWR VPB VNB VGND A} $description] \
            [catch {::abtrack::characterise::check_ports inv {A VGND VNB VPB VPWR} $description}] \
            [catch {::abtrack::characterise::check_ports inv {A B VGND VNB VPB VPWR Y} $description}]
    } -result {{} 1 1}

    test char-7.4 {a LEF without SIZE fails, and SIZE gives the area} -body {
        set good [writeFile [generated good.lef] "MACRO x\n  SIZE 1.380 BY 2.720 ;\nEND x\n"]
        set bad [writeFile [generated bad.lef] "MACRO x\n  SITE unithd ;\nEND x\n"]
        list [format %.4f [::abtrack::characterise::area $good]] \
            [catch {::abtrack::characterise::area $bad} message] $message
    } -result [list 3.7536 1 "[generated bad.lef]: no SIZE line"]

    test char-7.5 {a results file without arcs fails} -body {
        file mkdir [generated no_arcs]
        writeFile [generated no_arcs/results.tcl] "leakage {} capacitance {} area 1.0\n"
        ::abtrack::characterise::results [generated no_arcs]
    } -returnCodes error -result "[generated no_arcs/results.tcl]: no arcs"

    test char-7.6 {a corner with an unknown resistor set or process fails} -body {
        set kit [file join $::env(PDK_ROOT) sky130A]
        set corner {name bad process tt vdd 1.8 temp 25 res nokit cap nom}
        set first [catch {::abtrack::deck::models $kit $corner} message]
        dict set corner res nom
        dict set corner process nokit
        set second [catch {::abtrack::deck::models $kit $corner} other]
        list $first $message $second [string match "corner bad: no model file *parameters_fet_nokit.spice" $other]
    } -result {1 {corner bad: res 'nokit' is not nom, high or low} 1 1}

    test char-7.7 {options refuse a bad worker count, an unknown option and a missing argument} -body {
        lmap arguments {{-jobs 0 a b c} {-fast a b c} {a b}} {
            catch {::abtrack::characterise::options $arguments}
        }
    } -result {1 1 1}

    test char-7.8 {a worker whose measurement fails fails the run, and one that passes does not} -body {
        foreach name {passes fails} {
            file mkdir [generated worker_$name]
            writeFile [generated worker_$name/deck.sp] "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.op\n.end\n"
        }
        set ::abtrack::characterise::failures {}
        ::abtrack::characterise::run_all [list [generated worker_passes] true] 1
        set ::abtrack::characterise::failures {}
        list [catch {::abtrack::characterise::run_all [list [generated worker_fails] false] 1} message] \
            [string match "[generated worker_fails]: *" $message]
    } -result {1 1}

    # A rail pair through one transient

    # Behavioural pair buffer, X = A and X_N = A_N
    variable pairCell {
        supplies {VGND VNB VPB VPWR}
        inputs {A A_N}
        pairs {A A_N}
        functions {X A X_N A_N}
        arcs {
            {X A {}}
            {X_N A_N {}}
        }
    }

    # Edge times of the pair transient, ton, toff and stop, in seconds
    variable pairTimes {2e-11 1.3e-9 2.58e-9}

    # Return the corners of a waveform that holds three levels and moves
    # between them in ramps centred on two times
    proc steps {levels first second ramp end} {
        lassign $levels before between after
        set half [expr {$ramp / 2.0}]
        return [list 0 $before [expr {$first - $half}] $before [expr {$first + $half}] $between \
            [expr {$second - $half}] $between [expr {$second + $half}] $after $end $after]
    }

    # Write the table of one transient of the pair buffer at 1.8 V and return
    # its path. The rails ramp in 50 ps. X follows A 30 ps after it with a
    # 20-80 slew of 24 ps, and X_N follows A_N 40 ps after it with 30 ps.
    # levels gives the three levels of A_N and of X_N in volts, before,
    # between and after the edges, and end the time of the last sample.
    proc pairTable {name levels end} {
        variable pairCell
        variable pairTimes
        lassign $pairTimes ton toff
        lassign $levels complementLevels complementOutputLevels
        set ramp 5e-11
        set description [::abtrack::setup::check_cell pair pair $pairCell]
        set first [expr {$ton + $ramp / 2}]
        set second [expr {$toff + $ramp / 2}]

        # Rails, outputs and currents
        set waves [dict create \
            v(a) [steps {0 1.8 0} $first $second $ramp $end] \
            v(a_n) [steps $complementLevels $first $second $ramp $end] \
            v(x) [steps {0 1.8 0} [expr {$first + 3e-11}] [expr {$second + 3e-11}] 4e-11 $end] \
            v(x_n) [steps $complementOutputLevels [expr {$first + 4e-11}] [expr {$second + 4e-11}] 5e-11 $end] \
            i(vvpwr) [list 0 -1e-5 $end -1e-5] \
            i(vvpb) [list 0 0 $end 0]]

        # Draw a triangle of 36 uA peak from each rail over each of its
        # ramps, 0.9 fC or 0.5 fF over the 1.8 V swing
        foreach vector {i(va) i(va_n)} sign {-1 1} {
            set peak [expr {$sign * 3.6e-5}]
            dict set waves $vector [list 0 0 $ton 0 $first $peak [expr {$ton + $ramp}] 0 \
                $toff 0 $second [expr {-$peak}] [expr {$toff + $ramp}] 0 $end 0]
        }

        # Sample at every corner of every waveform
        set vectors [::abtrack::deck::vectors $description]
        set times {}
        dict for {vector points} $waves {
            foreach {time value} $points {
                lappend times $time
            }
        }
        set text "time [join $vectors { }]\n"
        foreach time [lsort -real -unique $times] {
            set row [list [format %.12e $time]]
            foreach vector $vectors {
                lappend row [format %.12e [pwl [dict get $waves $vector] $time]]
            }
            append text [join $row { }] \n
        }
        return [writeFile [generated $name.txt] $text]
    }

    # Measure a table of the pair buffer with 1 fF loads and a leakage of
    # 1 uW before the rise and 2 uW after it
    proc pairTransient {path} {
        variable pairCell
        variable pairTimes
        lassign $pairTimes ton toff stop
        set description [::abtrack::setup::check_cell pair pair $pairCell]
        set sweep [lindex [dict get $description sweeps] 0]
        return [::abtrack::analyse::transient $path $description $sweep 1.8 $ton $toff $stop 1e-15 {1e-6 2e-6}]
    }

    # Each edge's energy is 10 uA from 1.8 V over 1.28 ns, 23.04 fJ, less the
    # leakage over the window and the 3.24 fJ of the output that rises
    test char-8.1 {a pair buffer gives each output's delay and slew from its own rail, and both rails' charge} -body {
        variable pairTimes
        set result [pairTransient [pairTable pair_good {{1.8 0 1.8} {1.8 0 1.8}} [lindex $pairTimes 2]]]
        set rows {}
        foreach {output edge} {X rise X fall X_N fall X_N rise} {
            set values [dict get $result outputs $output $edge]
            lappend rows [lmap key {arc edge delay slew} {dict get $values $key}]
        }
        list $rows [lmap {edge rail} {1 A 1 A_N 2 A 2 A_N} {dict get $result charge $edge $rail}] \
            [lmap edge {1 2} {dict get $result energy $edge}]
    } -match near -result {
        {{0 1 3e-11 2.4e-11} {0 2 3e-11 2.4e-11} {1 1 4e-11 3e-11} {1 2 4e-11 3e-11}}
        {5e-16 -5e-16 -5e-16 5e-16}
        {1.724e-14 1.852e-14}
    }

    test char-8.2 {a pair buffer whose complement output stays low fails at the first edge} -body {
        variable pairTimes
        pairTransient [pairTable pair_low {{1.8 0 1.8} {0 0 0}} [lindex $pairTimes 2]]
    } -returnCodes error -result "[generated pair_low.txt]: X_N: 0 V at 2e-11 s, not within 2.0% of 1.8 V"

    test char-8.3 {a pair buffer whose complement output falls and stays low fails at the stop} -body {
        variable pairTimes
        pairTransient [pairTable pair_no_return {{1.8 0 1.8} {1.8 0 0}} [lindex $pairTimes 2]]
    } -returnCodes error -result "[generated pair_no_return.txt]: X_N: 0 V at 2.58e-09 s, not within 2.0% of 1.8 V"

    test char-8.4 {a complement rail that stays low fails the delay from it} -body {
        variable pairTimes
        pairTransient [pairTable pair_rail_low {{0 0 0} {1.8 0 1.8}} [lindex $pairTimes 2]]
    } -returnCodes error -result {input: no fall through 0.9 V between 2e-11 s and 1.3e-09 s}

    # The stop check allows the last sample a part in 10^5 short of the stop
    test char-8.5 {a table that ends 8 parts in 10^6 before the stop passes} -body {
        variable pairTimes
        set end [expr {[lindex $pairTimes 2] * (1.0 - 0.8e-5)}]
        set result [pairTransient [pairTable pair_end_inside {{1.8 0 1.8} {1.8 0 1.8}} $end]]
        dict get $result outputs X_N rise delay
    } -match near -result 4e-11

    test char-8.6 {a table that ends 1.2 parts in 10^5 before the stop fails, printing both times apart} -body {
        variable pairTimes
        set end [expr {[lindex $pairTimes 2] * (1.0 - 1.2e-5)}]
        pairTransient [pairTable pair_end_outside {{1.8 0 1.8} {1.8 0 1.8}} $end]
    } -returnCodes error \
        -result "[generated pair_end_outside.txt]: the waveform ends at 2.579969e-09 s, before the stop at 2.58e-09 s"

    file delete -force $scratch
    cleanupTests
}
namespace delete ::charTest
