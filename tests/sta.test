# Static timing bench tests

package require tcltest 2.5

namespace eval ::staTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases sta]
    variable extracted [file join $root build extracted]
    variable limits [file join $root signoff hd.limits.toml]
    variable liberty [file join $root lib abtrack_hd lib abtrack_hd__tt_025C_1v80.lib]

    # Take the bench from ABTRACK_STA when it is set, so that a changed copy
    # of benches/sta.tcl can be run against these tests
    variable bench [file join $root benches sta.tcl]
    if {[info exists ::env(ABTRACK_STA)] && $::env(ABTRACK_STA) ne ""} {
        set bench [file normalize $::env(ABTRACK_STA)]
    }
    source $bench
    source [file join $root char deck.tcl]
    source [file join $root studies history.tcl]

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it names the folder that holds sky130A"
    }

    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base abtrack-sta-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "sta: bench $bench, cases in $cases and $scratch"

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

    # Compare numbers, or nested lists of them, to a part in 10^6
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
            return [expr {$expected eq $actual}]
        }
        return [expr {abs($actual - $expected) <= 1e-6 * abs($expected) + 1e-30}]
    }
    customMatch near ::staTest::near

    # Return a record as the bench's judge makes one
    proc record {kind delay max min} {
        return [dict create key s0-rise kind $kind output X edge rise side "B=0 B_N=1" group {A A_N} \
            rises 1 delay $delay max $max min $min]
    }

    # Return a query as the bench makes one
    proc query {ramp type} {
        return [dict create key s0-rise kind true ramp $ramp ramp_edge rise output X node true_x \
            edge rise type $type]
    }

    # Plan of dcvs_xor2_1 from a netlist that holds only the subcircuit lines,
    # which is all that prepare reads
    variable stubNetlist [committed cells_stub.spice]

    # Write the result table of the first transient of dcvs_xor2_1 with the
    # true drivers alone, where A rises at 1 ns and falls at 4 ns with B low.
    # Each output edge takes 10 ps and is centred a delay in seconds after
    # the crossing: X rises and falls after riseX and fallX, and X_N falls
    # and rises after riseXn and fallXn.
    proc sweepTable {name plan riseX fallX riseXn fallXn {end 7e-9}} {
        lassign [dict get $plan crossings] first second
        set edge 10e-12
        set waves [dict create \
            v(tie_high) [list 0 1.8 $end 1.8] \
            v(true_a) [list 0 0 [expr {$first - $edge}] 0 [expr {$first + $edge}] 1.8 \
                [expr {$second - $edge}] 1.8 [expr {$second + $edge}] 0 $end 0] \
            v(true_b) [list 0 0 $end 0]]
        foreach {node low high rise fall} [list true_x 0 1.8 $riseX $fallX true_x_n 1.8 0 $riseXn $fallXn] {
            dict set waves v($node) [list 0 $low \
                [expr {$first + $rise - $edge / 2}] $low [expr {$first + $rise + $edge / 2}] $high \
                [expr {$second + $fall - $edge / 2}] $high [expr {$second + $fall + $edge / 2}] $low \
                $end $low]
        }
        set vectors [::abtrack::sta::vectors $plan]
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
        return [::abtrack::measure::read_table [writeFile [generated $name.txt] $text] $vectors]
    }

    # Return the value of a piecewise linear waveform at a time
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

    # Return the first time at which a rising piecewise linear waveform
    # reaches a level
    proc crossing {points level} {
        set previous {}
        foreach {t v} $points {
            if {$previous ne "" && $v >= $level} {
                lassign $previous t0 v0
                return [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
            set previous [list $t $v]
        }
        error "the waveform never reaches $level"
    }

    # Return the plan of the stub with the true drivers alone and the first
    # transient alone
    proc truePlan {} {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist]
        dict set plan circuits [::abtrack::sta::circuits $plan [list [list true true $::abtrack::sta::slew]]]
        dict set plan changes [lrange [dict get $plan changes] 0 1]
        return $plan
    }

    # STA limits of the first transient's four output edges, in seconds
    proc trueLimits {maxima minima} {
        set result {}
        foreach key {s0-rise s0-rise s0-fall s0-fall} output {X X_N X X_N} max $maxima min $minima {
            dict set result [list $key true $output] [dict create max $max min $min]
        }
        return $result
    }

    # Write a header as signoff writes one
    proc writeHeader {path name} {
        variable limits
        set corner [dict get [::abtrack::setup::corners $limits] $name]
        dict set corner name $name
        set lines [list "* $name, written by tests/sta.test"]
        lappend lines {*}[::abtrack::deck::models [file join $::env(PDK_ROOT) sky130A] $corner]
        lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
        return [writeFile $path [join $lines \n]\n]
    }

    # Write the netlist that signoff gives the bench of a DCVS cell
    proc cellsNetlist {cell} {
        variable extracted
        set text "* The cells of bench sta_[::abtrack::compare::short $cell]\n"
        foreach name [list $cell abtrack_hd__inv_1] {
            set path [file join $extracted $name.spice]
            if {![file isfile $path]} {
                error "$path is missing; run signoff extract signoff/hd.toml"
            }
            append text [readFile $path]
        }
        return [writeFile [generated [::abtrack::compare::short $cell]_cells.spice] $text]
    }

    # Simulate the first change of the inverted drivers again on its own, in
    # a deck written here with a 1 ps step, and return the delay from the
    # ramp to X that ngspice's measure reads. The ramp falls at 1 ns, the
    # first inv_1 raises A and the second lowers A_N, with B held low by the
    # same pair of inverters on a ramp held high.
    proc crossCheck {folder} {
        variable root
        variable limits
        set middle [expr {[dict get [::abtrack::setup::corners $limits] tt_025C_1v80 vdd] / 2.0}]
        set edge [::abtrack::setup::edge [::abtrack::setup::waveform [file join $root signoff hd.toml]] 0.1223e-9]
        set half [dict get $edge half]
        set points [list 0 {{vdd}}]
        foreach point [dict get $edge points] {
            lassign $point time share
            lappend points [format %.9g [expr {1e-9 - $half + $time}]] [format "{vdd*(1-%.9g)}" $share]
        }
        set lines [list "* one change of the inverted drivers, written by tests/sta.test" \
            ".include \"[file join $folder header.spice]\"" \
            ".include \"[cellsNetlist abtrack_hd__dcvs_xor2_1]\"" \
            "vsupply supply 0 {vdd}" \
            "vramp ramp 0 pwl([join $points { }])" \
            "vhold hold 0 {vdd}" \
            "xa ramp 0 0 supply supply a abtrack_hd__inv_1" \
            "xan a 0 0 supply supply a_n abtrack_hd__inv_1" \
            "xb hold 0 0 supply supply b abtrack_hd__inv_1" \
            "xbn b 0 0 supply supply b_n abtrack_hd__inv_1" \
            "xdut a a_n b b_n 0 0 supply supply x x_n abtrack_hd__dcvs_xor2_1" \
            "cx x 0 7.1f" "cxn x_n 0 7.1f" \
            ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.15 chgtol=1e-16" \
            ".control" "tran 1p 3n 0 1p" \
            "meas tran delay trig v(ramp) val=$middle fall=1 targ v(x) val=$middle rise=1" \
            "print delay" "quit" ".endc" ".end"]
        set check [file join $folder crosscheck]
        file mkdir $check
        writeFile [file join $check crosscheck.sp] [join $lines \n]\n
        ::abtrack::margin::simulate $check crosscheck.sp crosscheck.log
        set text [::abtrack::analyse::check_log [file join $check crosscheck.log]]
        if {![regexp -line {^delay\s*=\s*(\S+)} $text -> delay] || ![string is double -strict $delay]} {
            error "[file join $check crosscheck.log]: no delay"
        }
        return $delay
    }

    # Simulate the first change of the 1.5 ns true drivers of the slew run
    # again on its own, in a deck written here with a 1 ps step, and return
    # the delay from the ramp to X that ngspice's measure reads. The ramp
    # rises through half the supply at 2.105 ns and an inv_1 on it makes A_N,
    # with B held low and an inv_1 on B making B_N.
    proc crossCheckSlow {folder} {
        variable root
        variable limits
        set middle [expr {[dict get [::abtrack::setup::corners $limits] tt_025C_1v80 vdd] / 2.0}]
        set edge [::abtrack::setup::edge [::abtrack::setup::waveform [file join $root signoff hd.toml]] 1.5e-9]
        set half [dict get $edge half]
        set points [list 0 0]
        foreach point [dict get $edge points] {
            lassign $point time share
            lappend points [format %.9g [expr {2.105e-9 - $half + $time}]] [format "{vdd*%.9g}" $share]
        }
        set lines [list "* one slow change of the true drivers, written by tests/sta.test" \
            ".include \"[file join $folder header.spice]\"" \
            ".include \"[cellsNetlist abtrack_hd__dcvs_xor2_1]\"" \
            "vsupply supply 0 {vdd}" \
            "va a 0 pwl([join $points { }])" \
            "vb b 0 0" \
            "xan a 0 0 supply supply a_n abtrack_hd__inv_1" \
            "xbn b 0 0 supply supply b_n abtrack_hd__inv_1" \
            "xdut a a_n b b_n 0 0 supply supply x x_n abtrack_hd__dcvs_xor2_1" \
            "cx x 0 7.1f" "cxn x_n 0 7.1f" \
            ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.15 chgtol=1e-16" \
            ".control" "tran 1p 5n 0 1p" \
            "meas tran delay trig v(a) val=$middle rise=1 targ v(x) val=$middle rise=1" \
            "print delay" "quit" ".endc" ".end"]
        set check [file join $folder crosscheck]
        file mkdir $check
        writeFile [file join $check crosscheck.sp] [join $lines \n]\n
        ::abtrack::margin::simulate $check crosscheck.sp crosscheck.log
        set text [::abtrack::analyse::check_log [file join $check crosscheck.log]]
        if {![regexp -line {^delay\s*=\s*(\S+)} $text -> delay] || ![string is double -strict $delay]} {
            error "[file join $check crosscheck.log]: no delay"
        }
        return $delay
    }

    # Run the slew run of the bench on dcvs_xor2_1 at tt_025C_1v80 once
    variable slewRun {}
    proc simulatedSlews {} {
        variable slewRun
        variable liberty
        if {$slewRun eq ""} {
            set folder [generated xor2_slews]
            file mkdir $folder
            set header [writeHeader [file join $folder header.spice] tt_025C_1v80]
            puts "sta: running the slew run on dcvs_xor2_1 at tt_025C_1v80 in $folder"
            flush stdout
            set result [::abtrack::sta::run [cellsNetlist abtrack_hd__dcvs_xor2_1] $header $liberty $folder slews]
            puts "sta: [join [lrange [::abtrack::sta::figures [dict get $result cell] [dict get $result records]] 0 1] {, }]"
            set slewRun [list $result $folder]
        }
        return $slewRun
    }

    # Run the whole bench on dcvs_xor2_1 at tt_025C_1v80 once
    variable run {}
    proc simulated {} {
        variable run
        variable liberty
        if {$run eq ""} {
            set folder [generated xor2_run]
            file mkdir $folder
            set header [writeHeader [file join $folder header.spice] tt_025C_1v80]
            puts "sta: running the bench on dcvs_xor2_1 at tt_025C_1v80 in $folder"
            flush stdout
            set result [::abtrack::sta::run [cellsNetlist abtrack_hd__dcvs_xor2_1] $header $liberty $folder]
            puts "sta: [join [::abtrack::sta::figures [dict get $result cell] [dict get $result records]] {, }]"
            set run [list $result $folder]
        }
        return $run
    }

    # Return the record of one edge of a run
    proc pick {records key kind output} {
        foreach record $records {
            if {[dict get $record key] eq $key && [dict get $record kind] eq $kind && [dict get $record output] eq $output} {
                return $record
            }
        }
        error "no record $key $kind $output"
    }

    # Plan

    test sta-1.1 {the plan has two changes for each sweep, and both kinds of pair driver} -body {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist]
        list [lmap change [dict get $plan changes] {dict get $change key}] [dict keys [dict get $plan circuits]]
    } -result {{s0-rise s0-fall s1-rise s1-fall s2-rise s2-fall s3-rise s3-fall} {true complement inverted dcvs}}

    test sta-1.2 {each change lists the outputs that switch, with their edges} -body {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist]
        lmap change [lrange [dict get $plan changes] 0 1] {dict get $change outputs}
    } -result {{{X rise} {X_N fall}} {{X fall} {X_N rise}}}

    test sta-1.3 {the inverted drivers make the true rail from the ramp and the complement from it} -body {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist]
        set circuit [dict get $plan circuits inverted]
        list [dict get $circuit ramps] [lrange [dict get $circuit instances] 0 1]
    } -result {{s_inverted_a A_N s_inverted_b B_N} {{inverted_inv_a abtrack_hd__inv_1 {A s_inverted_a Y inverted_a}} {inverted_inv_a_n abtrack_hd__inv_1 {A inverted_a Y inverted_a_n}}}}

    test sta-1.4 {the dcvs drivers are copies of the cell that pass one pair with the other held} -body {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist]
        lindex [dict get $plan circuits dcvs instances] 0
    } -result {dcvs_driver_a abtrack_hd__dcvs_xor2_1 {A s_dcvs_a A_N s_dcvs_a_n X dcvs_a X_N dcvs_a_n B tie_low B_N tie_high}}

    test sta-1.5 {each ramp crosses half the swing at its crossing} -body {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist]
        set line [lsearch -inline [::abtrack::sta::spice_lines $plan] {vtrue_a *}]
        regexp {pwl\((.*)\)$} $line -> points
        set wave {}
        foreach {time level} $points {
            lappend wave $time [expr [string map {s_true_a 0 e_true_a 1} $level]]
        }
        lmap crossing [dict get $plan crossings] {format %.6f [pwl $wave $crossing]}
    } -result {0.500000 0.500000}

    test sta-1.6 {a netlist with two DCVS cells fails} -body {
        ::abtrack::sta::prepare [committed cells_two.spice]
    } -returnCodes error -result "[committed cells_two.spice]: 2 DCVS cells, where the bench takes one"

    test sta-1.7 {a netlist without the inverter fails} -body {
        ::abtrack::sta::prepare [committed cells_no_inverter.spice]
    } -returnCodes error -result "[committed cells_no_inverter.spice]: no abtrack_hd__inv_1, which drives the rails"

    test sta-1.8 {a cell without one of its ports fails} -body {
        ::abtrack::sta::prepare [committed cells_no_port.spice]
    } -returnCodes error -result "[committed cells_no_port.spice]: abtrack_hd__dcvs_xor2_1 has no port X_N"

    test sta-1.9 {a missing netlist fails} -body {
        ::abtrack::sta::prepare [committed nokit.spice]
    } -returnCodes error -result "[committed nokit.spice]: no such netlist"

    test sta-1.10 {the slew run has one circuit of the true kind for each input slew of the Liberty's grid} -body {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist slews]
        set result {}
        dict for {name circuit} [dict get $plan circuits] {
            lappend result $name [dict get $circuit kind] [format %.4g [dict get $circuit slew]]
        }
        set result
    } -result {true_10ps true 1e-11 true_23ps true 2.3e-11 true_53ps true 5.31e-11 true_122ps true 1.223e-10 true_282ps true 2.819e-10 true_650ps true 6.495e-10 true_1500ps true 1.5e-09}

    test sta-1.11 {each ramp of the slew run crosses half the swing at its crossing and slews in its own time} -body {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist slews]
        set result {}
        foreach ramp {true_10ps_a true_1500ps_a} {
            set line [lsearch -inline [::abtrack::sta::spice_lines $plan] "v$ramp *"]
            regexp {pwl\((.*)\)$} $line -> points
            set wave {}
            foreach {time level} $points {
                lappend wave $time [expr [string map [list s_$ramp 0 e_$ramp 1] $level]]
            }
            set rising [lrange $wave 0 [expr {2 * 10 - 1}]]
            lappend result [lmap crossing [dict get $plan crossings] {format %.6f [pwl $wave $crossing]}] \
                [format %.4g [expr {[crossing $rising 0.8] - [crossing $rising 0.2]}]]
        }
        set result
    } -result {{0.500000 0.500000} 1e-11 {0.500000 0.500000} 1.5e-09}

    test sta-1.12 {the centre run crosses at 1 ns and 4 ns, and the slew run later and further apart} -body {
        variable stubNetlist
        lmap mode {centre slews} {
            lmap time [dict get [::abtrack::sta::prepare $stubNetlist $mode] crossings] {format %.5g $time}
        }
    } -result {{1e-09 4e-09} {2.105e-09 7.625e-09}}

    test sta-1.13 {a ramp whose half time and lead just pass 1 ns moves the first crossing} -body {
        variable stubNetlist
        set saved $::abtrack::sta::slew
        try {
            lmap slew {0.4672e-9 0.4676e-9} {
                set ::abtrack::sta::slew $slew
                format %.6g [lindex [dict get [::abtrack::sta::prepare $stubNetlist] crossings] 0]
            }
        } finally {
            set ::abtrack::sta::slew $saved
        }
    } -result {1e-09 1.00033e-09}

    test sta-1.14 {a ramp whose edge and settling time just pass 3 ns lengthens the step} -body {
        variable stubNetlist
        set saved $::abtrack::sta::slew
        try {
            lmap slew {0.5597e-9 0.5598e-9} {
                set ::abtrack::sta::slew $slew
                lassign [dict get [::abtrack::sta::prepare $stubNetlist] crossings] first second
                format %.6g [expr {$second - $first}]
            }
        } finally {
            set ::abtrack::sta::slew $saved
        }
    } -result {3e-09 3.00026e-09}

    test sta-1.15 {a run that the bench does not have fails} -body {
        variable stubNetlist
        ::abtrack::sta::prepare $stubNetlist nokit
    } -returnCodes error -result {no run 'nokit'; the bench has the runs centre and slews}

    test sta-1.16 {the STA script gives the ramps of each circuit their own slew} -body {
        variable stubNetlist
        set plan [::abtrack::sta::prepare $stubNetlist slews]
        set lines [::abtrack::sta::sta_script $plan lib.lib bench.v [::abtrack::sta::queries $plan]]
        set transitions [lsearch -all -inline $lines {set_input_transition *}]
        list [llength $transitions] [lindex $transitions 0] [lindex $transitions end]
    } -result {7 {set_input_transition 0.01 [get_ports {true_10ps_a true_10ps_b}]} {set_input_transition 1.5 [get_ports {true_1500ps_a true_1500ps_b}]}}

    # STA log

    test sta-2.1 {the arrivals of a log are read in order, with none where STA finds no path} -body {
        ::abtrack::sta::arrivals [committed timing_good.log] 3
    } -result {2.500000000e-10 none 3.100000000e-10}

    test sta-2.2 {a log without one arrival fails} -body {
        ::abtrack::sta::arrivals [committed timing_good.log] 4
    } -returnCodes error -result "[committed timing_good.log]: no arrival 3"

    test sta-2.3 {a log with an arrival more than asked for fails} -body {
        ::abtrack::sta::arrivals [committed timing_good.log] 2
    } -returnCodes error -result "[committed timing_good.log]: 3 arrivals printed, not 2"

    test sta-2.4 {an arrival printed twice fails} -body {
        ::abtrack::sta::arrivals [committed timing_twice.log] 2
    } -returnCodes error -result "[committed timing_twice.log]: arrival 1 is printed twice"

    test sta-2.5 {an arrival that is not a number fails} -body {
        ::abtrack::sta::arrivals [committed timing_nan.log] 2
    } -returnCodes error -result "[committed timing_nan.log]: arrival 1 is 'nan', not a number"

    test sta-2.6 {a line that starts as an arrival and cannot be read fails} -body {
        ::abtrack::sta::arrivals [committed timing_garbled.log] 2
    } -returnCodes error -result "[committed timing_garbled.log]: cannot read 'arrival 1'"

    test sta-2.7 {an error that OpenSTA prints fails} -body {
        ::abtrack::sta::arrivals [committed timing_error.log] 2
    } -returnCodes error -result "[committed timing_error.log]: Error: bench.v line 3, syntax error"

    test sta-2.8 {a missing log fails} -body {
        ::abtrack::sta::arrivals [committed nokit.log] 1
    } -returnCodes error -result "[committed nokit.log]: no STA log"

    # Greatest and least STA delay of each edge

    test sta-3.1 {the greatest max and least min over two ramps are kept, the larger first} -body {
        set queries [list [query s_a max] [query s_a min] [query s_b max] [query s_b min]]
        ::abtrack::sta::bounds $queries {3.0e-10 2.0e-10 2.5e-10 1.5e-10}
    } -match near -result {{s0-rise true X} {max 3.0e-10 min 1.5e-10}}

    test sta-3.2 {the greatest max and least min over two ramps are kept, the larger second} -body {
        set queries [list [query s_a max] [query s_a min] [query s_b max] [query s_b min]]
        ::abtrack::sta::bounds $queries {2.5e-10 1.5e-10 3.0e-10 2.0e-10}
    } -match near -result {{s0-rise true X} {max 3.0e-10 min 1.5e-10}}

    test sta-3.3 {a ramp with no path is passed over} -body {
        set queries [list [query s_a max] [query s_a min] [query s_b max] [query s_b min]]
        ::abtrack::sta::bounds $queries {none none 3.0e-10 2.0e-10}
    } -match near -result {{s0-rise true X} {max 3.0e-10 min 2.0e-10}}

    test sta-3.4 {an edge with no path from any ramp fails} -body {
        ::abtrack::sta::bounds [list [query s_a max] [query s_a min]] {none 2.0e-10}
    } -returnCodes error -result {STA finds no max path to X of the true drivers in change s0-rise}

    test sta-3.5 {an STA delay of 40 ps passes} -body {
        ::abtrack::sta::bounds [list [query s_a max] [query s_a min]] {40e-12 40e-12}
    } -match near -result {{s0-rise true X} {max 40e-12 min 40e-12}}

    test sta-3.6 {an STA delay just under 40 ps fails, where 2 ps is the wider bound} -body {
        ::abtrack::sta::bounds [list [query s_a max] [query s_a min]] {40e-12 39.9e-12}
    } -returnCodes error -result {STA gives 39.9 ps from s_a to true_x, under 40 ps, where 2 ps is wider than 5%}

    # Ratios

    test sta-4.1 {the greatest late ratio is picked when it comes second} -body {
        lassign [::abtrack::sta::extremes [list [record true 2.0e-10 2.0e-10 1.9e-10] \
            [record complement 2.1e-10 2.0e-10 1.9e-10]] {true complement}] late early
        list [dict get $late kind] [format %.4f [dict get $late ratio]]
    } -result {complement 105.0000}

    test sta-4.2 {the greatest late ratio is picked when it comes first} -body {
        lassign [::abtrack::sta::extremes [list [record complement 2.1e-10 2.0e-10 1.9e-10] \
            [record true 2.0e-10 2.0e-10 1.9e-10]] {true complement}] late early
        list [dict get $late kind] [format %.4f [dict get $late ratio]]
    } -result {complement 105.0000}

    test sta-4.3 {the least early ratio is picked when it comes second} -body {
        lassign [::abtrack::sta::extremes [list [record true 2.0e-10 2.2e-10 2.0e-10] \
            [record dcvs 1.9e-10 2.2e-10 2.0e-10]] {true dcvs}] late early
        list [dict get $early kind] [format %.4f [dict get $early ratio]]
    } -result {dcvs 95.0000}

    test sta-4.4 {the least early ratio is picked when it comes first} -body {
        lassign [::abtrack::sta::extremes [list [record dcvs 1.9e-10 2.2e-10 2.0e-10] \
            [record true 2.0e-10 2.2e-10 2.0e-10]] {true dcvs}] late early
        list [dict get $early kind] [format %.4f [dict get $early ratio]]
    } -result {dcvs 95.0000}

    test sta-4.5 {a transistor delay just past 105% of STA's greatest prints just past 105} -body {
        lindex [::abtrack::sta::figures abtrack_hd__dcvs_xor2_1 [list [record true 2.1002e-10 2.0e-10 1.9e-10]]] 0
    } -result {dcvs_xor2_1_late_pct = 105.01}

    test sta-4.6 {a transistor delay just under 95% of STA's least prints just under 95} -body {
        lindex [::abtrack::sta::figures abtrack_hd__dcvs_xor2_1 [list [record true 1.8998e-10 2.2e-10 2.0e-10]]] 1
    } -result {dcvs_xor2_1_early_pct = 94.99}

    test sta-4.7 {figures are printed for each kind of driver that has records} -body {
        lmap line [::abtrack::sta::figures abtrack_hd__dcvs_xor2_1 [list [record true 2.0e-10 2.0e-10 2.0e-10] \
            [record dcvs 2.0e-10 2.0e-10 2.0e-10]]] {lindex $line 0}
    } -result {dcvs_xor2_1_late_pct dcvs_xor2_1_early_pct dcvs_xor2_1_late_true_pct dcvs_xor2_1_early_true_pct dcvs_xor2_1_late_dcvs_pct dcvs_xor2_1_early_dcvs_pct}

    test sta-4.8 {no record of the kinds asked for fails} -body {
        ::abtrack::sta::extremes [list [record true 2.0e-10 2.0e-10 2.0e-10]] {dcvs}
    } -returnCodes error -result {no record of the drivers dcvs}

    test sta-4.9 {figures follow the circuits in the order of the records, after the extremes over all} -body {
        ::abtrack::sta::figures abtrack_hd__dcvs_xor2_1 [list [record true_1500ps 2.1e-10 2.0e-10 2.0e-10] \
            [record true_10ps 1.9e-10 2.0e-10 2.0e-10]]
    } -result {{dcvs_xor2_1_late_pct = 105} {dcvs_xor2_1_early_pct = 95} {dcvs_xor2_1_late_true_1500ps_pct = 105} {dcvs_xor2_1_early_true_1500ps_pct = 105} {dcvs_xor2_1_late_true_10ps_pct = 95} {dcvs_xor2_1_early_true_10ps_pct = 95}}

    # Measurement of a synthetic transient

    test sta-5.1 {each output edge is timed from the ramp's crossing and carries its STA limits} -body {
        set plan [truePlan]
        set table [sweepTable good $plan 200e-12 210e-12 220e-12 230e-12]
        set records [::abtrack::sta::judge [dict create 0 $table] $plan \
            [trueLimits {1e-10 2e-10 3e-10 4e-10} {5e-11 6e-11 7e-11 8e-11}] 1.8]
        lmap record $records {list [dict get $record key] [dict get $record output] [dict get $record edge] \
            [dict get $record delay] [dict get $record max] [dict get $record min]}
    } -match near -result {{s0-rise X rise 200e-12 1e-10 5e-11} {s0-rise X_N fall 220e-12 2e-10 6e-11}
        {s0-fall X fall 210e-12 3e-10 7e-11} {s0-fall X_N rise 230e-12 4e-10 8e-11}}

    test sta-5.2 {an output that never crosses in its window fails} -body {
        set plan [truePlan]
        set table [sweepTable late $plan 200e-12 3.2e-9 220e-12 230e-12 7.5e-9]
        ::abtrack::sta::judge [dict create 0 $table] $plan \
            [trueLimits {1e-10 2e-10 3e-10 4e-10} {5e-11 6e-11 7e-11 8e-11}] 1.8
    } -returnCodes error -match glob -result {output: no fall through 0.9 V between *}

    test sta-5.3 {an edge without an STA limit fails} -body {
        set plan [truePlan]
        set table [sweepTable nolimit $plan 200e-12 210e-12 220e-12 230e-12]
        ::abtrack::sta::judge [dict create 0 $table] $plan [dict create] 1.8
    } -returnCodes error -result {no STA delay for X of the true drivers in change s0-rise}

    test sta-5.4 {a transient without its table fails} -body {
        ::abtrack::sta::judge [dict create] [truePlan] [dict create] 1.8
    } -returnCodes error -result {no result table of transient 0}

    test sta-5.5 {an output that settles at its rail passes the level check} -body {
        set plan [truePlan]
        lassign [dict get $plan changes] rise fall
        set table [sweepTable levels $plan 200e-12 210e-12 220e-12 230e-12]
        ::abtrack::sta::check_levels $table $plan $rise $fall true 1.8 levels
    } -result {}

    test sta-5.6 {an output still off its rail at the end of a window fails} -body {
        set plan [truePlan]
        lassign [dict get $plan changes] rise fall
        set table [sweepTable slow $plan 200e-12 2.99e-9 220e-12 230e-12]
        ::abtrack::sta::check_levels $table $plan $rise $fall true 1.8 slow
    } -returnCodes error -match glob -result {slow: true drivers: X: 1.8 V at * s, not within 2.0% of 0 V}

    # The whole bench on dcvs_xor2_1 at tt_025C_1v80

    test sta-6.1 {the bench runs and judges every output edge of every kind} -body {
        lassign [simulated] result folder
        llength [dict get $result records]
    } -result 64

    test sta-6.2 {STA's least delay of a ramp that drives the cell alone is the Liberty's table entry} -body {
        variable liberty
        lassign [simulated] result folder
        set record [pick [dict get $result records] s0-rise true X]
        set table [::abtrack::history::liberty_table $liberty abtrack_hd__dcvs_xor2_1 X A B_N rise]
        set entry [lindex [dict get $table rows] 3 3]
        format %.2f [expr {abs([dict get $record min] * 1e9 - $entry) * 1e3}]
    } -result 0.00

    test sta-6.3 {the transistor delay of one edge agrees with a second simulation read by ngspice's measure} -body {
        lassign [simulated] result folder
        set record [pick [dict get $result records] s0-rise inverted X]
        set measured [crossCheck $folder]
        expr {abs([dict get $record delay] - $measured) / $measured < 0.005}
    } -result 1

    test sta-6.5 {the slew run judges every output edge of every change at each of the seven slews} -body {
        lassign [simulatedSlews] result folder
        set counts {}
        foreach record [dict get $result records] {
            dict incr counts [dict get $record kind]
        }
        set counts
    } -result {true_10ps 16 true_23ps 16 true_53ps 16 true_122ps 16 true_282ps 16 true_650ps 16 true_1500ps 16}

    test sta-6.6 {the transistor delay of a 1.5 ns ramp agrees with a second simulation read by ngspice's measure} -body {
        lassign [simulatedSlews] result folder
        set record [pick [dict get $result records] s0-rise true_1500ps X]
        set measured [crossCheckSlow $folder]
        expr {abs([dict get $record delay] - $measured) / $measured < 0.005}
    } -result 1

    test sta-6.7 {STA's greatest delay of the 1.5 ns ramp from A to X is the Liberty's entry at that slew} -body {
        variable liberty
        lassign [simulatedSlews] result folder
        set record [pick [dict get $result records] s0-rise true_1500ps X]
        set table [::abtrack::history::liberty_table $liberty abtrack_hd__dcvs_xor2_1 X A B_N rise]
        set entry [lindex [dict get $table rows] 6 3]
        format %.2f [expr {abs([dict get $record max] * 1e9 - $entry) * 1e3}]
    } -result 0.00

    test sta-6.4 {the run writes the Verilog, the STA script and its log, the deck and a table per sweep} -body {
        lassign [simulated] result folder
        lmap name {bench.v timing.tcl timing.log sta.sp sta.log s0.txt s3.txt} {file isfile [file join $folder $name]}
    } -result {1 1 1 1 1 1 1}

    # Arguments

    test sta-7.1 {the bench takes one run name at most} -body {
        ::abtrack::sta::main {centre slews}
    } -returnCodes error -result {usage: tclsh benches/sta.tcl ?centre|slews?}

    test sta-7.2 {a run name that the bench does not have fails before any simulation} -setup {
        variable stubNetlist
        set saved [array get ::env SIGNOFF_*]
        array set ::env [list SIGNOFF_NETLIST $stubNetlist SIGNOFF_HEADER [generated none.spice] \
            SIGNOFF_DIR [generated main] SIGNOFF_CORNER tt_025C_1v80]
    } -body {
        ::abtrack::sta::main {nokit}
    } -cleanup {
        foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    } -returnCodes error -result {no run 'nokit'; the bench has the runs centre and slews}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::staTest
