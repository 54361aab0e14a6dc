# Comparison bench tests

package require tcltest 2.5

namespace eval ::compareTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases compare]
    variable extracted [file join $root build extracted]
    variable limits [file join $root signoff hd.limits.toml]
    variable liberty [file join $root lib abtrack_hd lib abtrack_hd__tt_025C_1v80.lib]

    # Take the bench from ABTRACK_COMPARE when it is set, so that a changed
    # copy of benches/compare.tcl can be run against these tests
    variable bench [file join $root benches compare.tcl]
    if {[info exists ::env(ABTRACK_COMPARE)] && $::env(ABTRACK_COMPARE) ne ""} {
        set bench [file normalize $::env(ABTRACK_COMPARE)]
    }
    source $bench
    source [file join $root char deck.tcl]
    namespace import ::abtrack::compare::*

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it names the folder that holds sky130A"
    }
    variable kitLiberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib \
        sky130_fd_sc_hd__tt_025C_1v80.lib]

    # Point of the comparison: 20% to 80% input slew in ns and load in pF,
    # the Liberty's units
    variable slew 0.2
    variable load 0.01

    # Tolerances. The bench and the characteriser simulate the same
    # extracted netlist with the same models, waveform and solver options,
    # so the project's Liberty agrees to within the table's interpolation.
    # The kit's Liberty does not come from these models on this extraction,
    # and the bench reads both kit cells about 6% slower than their tables.
    # signoff's reference check allows extracted kit cells a median 10% from
    # their kit tables, and that bound is taken for the kit's worst delay.
    variable ownTolerance 0.05
    variable kitTolerance 0.10
    variable rerunTolerance 0.02

    # Make a scratch folder for headers, netlists, runs and the ngspice stub
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base abtrack-compare-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "compare: bench $bench, cases in $cases and $scratch"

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

    # Return the extracted netlist of a cell. make check extracts the
    # library's cells before the tests run; the kit cells are extracted here
    # when they are missing, as signoff extracts them for the bench.
    proc extractedNetlist {cell} {
        variable extracted
        variable root
        set path [file join $extracted $cell.spice]
        if {![file isfile $path] && [string match sky130_fd_sc_hd__* $cell]} {
            puts "compare: signoff extract signoff/hd.toml $cell"
            flush stdout
            set here [pwd]
            cd $root
            try {
                exec signoff extract signoff/hd.toml $cell >@ stdout 2>@ stderr
            } finally {
                cd $here
            }
        }
        if {![file isfile $path]} {
            error "$path is missing; run signoff extract signoff/hd.toml"
        }
        return $path
    }

    # Write the netlist that signoff gives the bench of a DCVS cell: the
    # cell and its kit partner, both extracted
    proc cellsNetlist {cell} {
        set kit [dict get $::abtrack::compare::partners $cell kit]
        set text "* The cells of bench compare_[short $cell]\n"
        foreach name [list $cell $kit] {
            append text [readFile [extractedNetlist $name]]
        }
        return [writeFile [generated [short $cell]_cells.spice] $text]
    }

    # Write a header as signoff writes one: the models of a corner of the
    # limits file, the temperature and the supply
    proc writeHeader {path name} {
        variable limits
        set corner [dict get [::abtrack::setup::corners $limits] $name]
        set lines [list "* $name, written by tests/compare.test"]
        lappend lines {*}[::abtrack::deck::models [file join $::env(PDK_ROOT) sky130A] $corner]
        lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
        return [writeFile $path [join $lines \n]\n]
    }

    # Run the bench on a DCVS cell at tt_025C_1v80 once, along its full walk
    # or a given one, and keep the result and its folder
    variable runs {}
    proc simulated {cell {walk {}}} {
        variable runs
        set key [list $cell $walk]
        if {![dict exists $runs $key]} {
            set folder [generated [short $cell]_[expr {[llength $walk] ? [join $walk {}] : "walk"}]]
            file delete -force $folder
            file mkdir $folder
            set header [writeHeader [file join $folder header.spice] tt_025C_1v80]
            puts "compare: simulating [short $cell] at tt_025C_1v80 in $folder"
            flush stdout
            set result [run [cellsNetlist $cell] $header $folder $walk]
            puts "compare: [join [figures $result] {, }]"
            dict set runs $key [list $result $folder]
        }
        return [dict get $runs $key]
    }

    # Liberty reading

    variable libertyTexts {}
    proc libertyText {path} {
        variable libertyTexts
        if {![dict exists $libertyTexts $path]} {
            dict set libertyTexts $path [readFile $path]
        }
        return [dict get $libertyTexts $path]
    }

    # Return the text between the brace at an index and its partner
    proc braced {text open} {
        set depth 0
        set index $open
        while {[regexp -start $index -indices {[{}]} $text found]} {
            set index [lindex $found 0]
            if {[string index $text $index] eq "\{"} {
                incr depth
            } elseif {[incr depth -1] == 0} {
                return [string range $text $open+1 $index-1]
            }
            incr index
        }
        error "a group has no closing brace"
    }

    # Return each group of a kind in a text as a list of its argument and body
    proc groups {text kind} {
        set result {}
        foreach {whole argument} [regexp -all -indices -inline "\\m$kind\\s*\\((\[^)\]*)\\)\\s*\\\{" $text] {
            set body [braced $text [lindex $whole 1]]
            lappend result [list [string trim [string range $text {*}$argument] {" }] $body]
        }
        return $result
    }

    # Return the body of one named group of a kind
    proc group {text kind name} {
        foreach entry [groups $text $kind] {
            if {[lindex $entry 0] eq $name} {
                return [lindex $entry 1]
            }
        }
        error "no $kind $name"
    }

    # Return a simple attribute of a group, or an empty string
    proc attribute {body name} {
        if {[regexp "\\m$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $body -> value]} {
            return [string trim $value]
        }
        return ""
    }

    # Return a table as a dict of its two indexes and rows of numbers
    proc table {body} {
        set table {}
        foreach key {index_1 index_2} {
            if {![regexp "$key\\s*\\(\\s*\"(\[^\"\]*)\"" $body -> numbers]} {
                error "a table has no $key"
            }
            dict set table $key [lmap number [split $numbers ,] {string trim $number}]
        }
        if {![regexp {values\s*\((.*?)\)\s*;} $body -> values]} {
            error "a table has no values"
        }
        dict set table rows [lmap row [regexp -all -inline {"[^"]*"} $values] {
            lmap number [split [string trim $row \"] ,] {string trim $number}
        }]
        return $table
    }

    # Interpolate a table between its four points around a slew and a load
    proc interpolate {table slew load} {
        set place {}
        foreach key {index_1 index_2} value [list $slew $load] {
            set index [dict get $table $key]
            set low 0
            while {$low < [llength $index] - 2 && [lindex $index $low+1] <= $value} {
                incr low
            }
            lappend place $low [expr {($value - [lindex $index $low]) / ([lindex $index $low+1] - [lindex $index $low])}]
        }
        lassign $place row rowShare column columnShare
        set rows [dict get $table rows]
        set sum 0.0
        foreach {i wi} [list $row [expr {1 - $rowShare}] [expr {$row + 1}] $rowShare] {
            foreach {j wj} [list $column [expr {1 - $columnShare}] [expr {$column + 1}] $columnShare] {
                set sum [expr {$sum + $wi * $wj * [lindex $rows $i $j]}]
            }
        }
        return $sum
    }

    # Return the timing or internal_power group of an output from a rail
    # under a when, with the when written as in the Liberty
    proc arcGroup {cellBody output kind rail when} {
        foreach entry [groups [group $cellBody pin $output] $kind] {
            set body [lindex $entry 1]
            if {[attribute $body related_pin] eq $rail && [attribute $body when] eq $when} {
                return $body
            }
        }
        error "no $kind of $output from $rail when '$when'"
    }

    # Return the greatest cell_rise or cell_fall of every arc of a cell at
    # the point, and the arc it belongs to
    proc libertyWorst {path cell} {
        variable slew
        variable load
        set cellBody [group [libertyText $path] cell $cell]
        set worst {0 {}}
        foreach pin [groups $cellBody pin] {
            lassign $pin name body
            if {[attribute $body direction] ne "output"} continue
            foreach timing [groups $body timing] {
                set timingBody [lindex $timing 1]
                foreach edge {cell_rise cell_fall} {
                    set value [interpolate [table [lindex [groups $timingBody $edge] 0 1]] $slew $load]
                    if {$value > [lindex $worst 0]} {
                        set worst [list $value "$name $edge from [attribute $timingBody related_pin] [attribute $timingBody timing_sense]"]
                    }
                }
            }
        }
        return $worst
    }

    # Return the share by which a value differs from a reference
    proc off {value reference} {
        return [expr {($value - $reference) / double($reference)}]
    }

    # Return the figures of a result as a dict of name and number
    proc figureDict {result} {
        set found {}
        foreach line [figures $result] {
            regexp {^(\w+) = (\S+)$} $line -> name value
            dict set found $name $value
        }
        return $found
    }

    # Write an ngspice stub that exits with a status after running a shell
    # line in the run folder, as ngspice runs there
    proc stub {status body} {
        set folder [generated bin]
        file mkdir $folder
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

    # Run compare.tcl as signoff runs it, with the environment changed by a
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
        return [dict create SIGNOFF_NETLIST $netlist \
            SIGNOFF_HEADER [writeFile [file join $folder header.spice] "* stub header\n"] \
            SIGNOFF_DIR $folder SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25]
    }

    # Copy the result files and log of a real run into a new folder
    proc copyRun {cell name} {
        lassign [simulated $cell] result from
        set folder [generated $name]
        file delete -force $folder
        file mkdir $folder
        foreach file {ideal.txt kit.txt driven.txt compare.log} {
            file copy [file join $from $file] [file join $folder $file]
        }
        return $folder
    }

    variable xor2 abtrack_hd__dcvs_xor2_1
    variable ao21 abtrack_hd__dcvs_ao21_1

    # Netlists

    test compare-1.1 {the netlist of a bench gives the DCVS cell and its kit partner} -body {
        variable xor2
        variable ao21
        lmap cell [list $xor2 $ao21] {
            set plan [prepare [cellsNetlist $cell]]
            list [dict get $plan cell] [dict get $plan kit]
        }
    } -result {{abtrack_hd__dcvs_xor2_1 sky130_fd_sc_hd__xor2_1} {abtrack_hd__dcvs_ao21_1 sky130_fd_sc_hd__a21o_1}}

    test compare-1.2 {a netlist without the kit cell fails} -body {
        prepare [committed no_kit_cell.spice]
    } -returnCodes error \
        -result "[committed no_kit_cell.spice]: no sky130_fd_sc_hd__xor2_1, the kit cell to compare abtrack_hd__dcvs_xor2_1 with"

    test compare-1.3 {a netlist with two DCVS cells fails} -body {
        prepare [committed two_dcvs_cells.spice]
    } -returnCodes error -match glob \
        -result "[committed two_dcvs_cells.spice]: 2 DCVS cells with a kit partner (*), where the bench takes one"

    test compare-1.4 {a kit cell without one of its ports fails} -body {
        prepare [committed kit_without_port.spice]
    } -returnCodes error \
        -result "[committed kit_without_port.spice]: sky130_fd_sc_hd__xor2_1 has no port B"

    test compare-1.5 {a missing netlist fails naming the file} -body {
        prepare [generated absent.spice]
    } -returnCodes error -result "[generated absent.spice]: no such netlist"

    # Add a pair buffer whose name has no library prefix to the partners,
    # and take it out again
    test compare-1.7 {a partner cell without a library prefix fails} -setup {
        set kept $::abtrack::compare::partners
        dict set ::abtrack::compare::partners dcvs_buf_1 {
            kit sky130_fd_sc_hd__buf_1
            description {
                supplies {VGND VNB VPB VPWR}
                inputs {A}
                pairs {}
                functions {X A}
                arcs {{X A {}}}
            }
        }
    } -body {
        prepare [committed no_library_prefix.spice]
    } -cleanup {
        set ::abtrack::compare::partners $kept
    } -returnCodes error -result "[committed no_library_prefix.spice]: dcvs_buf_1 has no library prefix"

    test compare-1.6 {each kit partner's function is the one in the kit's Liberty} -body {
        variable kitLiberty
        set wrong {}
        dict for {cell entry} $::abtrack::compare::partners {
            set kit [dict get $entry kit]
            set function [attribute [group [group [libertyText $kitLiberty] cell $kit] pin X] function]
            set description [::abtrack::setup::check_cell test $kit [dict get $entry description]]
            puts "compare: $kit X = $function in the kit's Liberty, [dict get $description functions X] in the bench"
            foreach state [dict get $description states] {
                if {[::abtrack::setup::evaluate $function $state $kit]
                        != [::abtrack::setup::evaluate [dict get $description functions X] $state $kit]} {
                    lappend wrong "$kit at [::abtrack::setup::side $state {}]"
                }
            }
        }
        set wrong
    } -result {}

    # Walks, changes and drivers

    # Check that a walk takes every change after every change that can come
    # before it, once, after a first change that comes again at the end
    proc walkProblems {description walk} {
        set changes [changes $description $walk]
        set steps [lmap change $changes {list [dict get $change from] [dict get $change to]}]
        set pairs {}
        foreach before [lrange $steps 0 end-1] after [lrange $steps 1 end] {
            lappend pairs [list $before $after]
        }
        set groups [llength [dict get $description groups]]
        set distinct [llength [lsort -unique $steps]]
        set problems {}
        if {[llength [lsort -unique $pairs]] != [llength $pairs]} {
            lappend problems "a pair of changes comes twice"
        }
        if {[llength $pairs] != $distinct * $groups} {
            lappend problems "[llength $pairs] pairs of changes, not $distinct times $groups"
        }
        if {[lindex $steps 0] ne [lindex $steps end]} {
            lappend problems "the first change does not come again at the end"
        }
        return [list [llength $changes] $distinct $problems]
    }

    test compare-2.1 {the dcvs_xor2_1 walk takes each of 8 changes after both that can come before it} -body {
        variable xor2
        set plan [prepare [cellsNetlist $xor2]]
        walkProblems [dict get $plan description] [dict get $plan walk]
    } -result {17 8 {}}

    test compare-2.2 {the dcvs_ao21_1 walk takes each of 24 changes after all three that can come before it} -body {
        variable ao21
        set plan [prepare [cellsNetlist $ao21]]
        walkProblems [dict get $plan description] [dict get $plan walk]
    } -result {73 24 {}}

    test compare-2.3 {every measured change of dcvs_xor2_1 switches both outputs, and 30 of 72 of dcvs_ao21_1} -body {
        variable xor2
        variable ao21
        lmap cell [list $xor2 $ao21] {
            set plan [prepare [cellsNetlist $cell]]
            set measured [lrange [dict get $plan changes] [dict get $plan preamble] end]
            set outputs [lmap change $measured {llength [dict get $change outputs]}]
            list [llength $measured] [llength [lsearch -all $outputs 2]] [llength [lsearch -all $outputs 0]]
        }
    } -result {{16 16 0} {72 30 42}}

    test compare-2.4 {the kit cells switch on the same changes as their DCVS cells} -body {
        variable xor2
        variable ao21
        lmap cell [list $xor2 $ao21] {
            set plan [prepare [cellsNetlist $cell]]
            set differ 0
            foreach change [dict get $plan changes] kitChange [dict get $plan kit_changes] {
                if {([llength [dict get $change outputs]] > 0) != ([llength [dict get $kitChange outputs]] > 0)} {
                    incr differ
                }
            }
            set differ
        }
    } -result {0 0}

    test compare-2.5 {each driver buffers its first pair with the side rails that pass it} -body {
        variable xor2
        variable ao21
        lmap cell [list $xor2 $ao21] {
            set driver [dict get [prepare [cellsNetlist $cell]] driver]
            list [dict get $driver group] [dict get $driver side]
        }
    } -result {{{A A_N} {B 0 B_N 1}} {{A1 A1_N} {A2 1 A2_N 0 B1 0 B1_N 1}}}

    test compare-2.6 {a given walk that names no state fails} -body {
        variable xor2
        prepare [cellsNetlist $xor2] {0 4 0}
    } -returnCodes error -result "'4' in the walk is no state of abtrack_hd__dcvs_xor2_1"

    # A buffer of one pair has two changes, each of which can only follow
    # the other, so the walk goes there and back and then there again
    test compare-2.7 {the walk of a one-pair buffer is 0 1 0 1} -body {
        walk [::abtrack::setup::check_cell test buffer {
            supplies {VGND VNB VPB VPWR}
            inputs {A A_N}
            pairs {A A_N}
            functions {X {A & !A_N} X_N {A_N & !A}}
            arcs {{X A {}} {X A_N {}} {X_N A_N {}} {X_N A {}}}
        }]
    } -result {0 1 0 1}

    # Slowest pick

    test compare-3.1 {the slowest of two unequal arcs is picked when it comes second} -body {
        dict get [slowest {{output X delay 3.0e-10} {output X_N delay 4.2e-10}}] output
    } -result X_N

    test compare-3.2 {the slowest of two unequal arcs is picked when it comes first} -body {
        dict get [slowest {{output X_N delay 4.2e-10} {output X delay 3.0e-10}}] output
    } -result X_N

    test compare-3.3 {no arc to pick from fails} -body {
        slowest {}
    } -returnCodes error -result "no delay to pick the slowest of"

    test compare-3.4 {a delay that is not a number fails} -body {
        slowest {{output X delay 3.0e-10} {output X_N delay nan}}
    } -returnCodes error -result "'nan' is not a number"

    # Missing and garbled result files, on copies of a real run

    test compare-4.1 {a copy of a real run gives the same figures} -body {
        variable xor2
        lassign [simulated $xor2] result
        set folder [copyRun $xor2 copy_good]
        expr {[figures [analyse $folder [prepare [cellsNetlist $xor2]]]] eq [figures $result]}
    } -result 1

    test compare-4.2 {a missing result file fails naming it} -body {
        variable xor2
        set folder [copyRun $xor2 copy_missing]
        file delete [file join $folder kit.txt]
        analyse $folder [prepare [cellsNetlist $xor2]]
    } -returnCodes error -result "[generated copy_missing]/kit.txt: no such waveform file"

    test compare-4.3 {a result file cut in the middle of a row fails} -body {
        variable xor2
        set folder [copyRun $xor2 copy_cut]
        set path [file join $folder driven.txt]
        set text [readFile $path]
        set lines [split $text \n]
        set kept [lrange $lines 0 2999]
        lappend kept [string range [lindex $lines 3000] 0 40]
        writeFile $path [join $kept \n]\n
        analyse $folder [prepare [cellsNetlist $xor2]]
    } -returnCodes error -match glob -result "[generated copy_cut]/driven.txt: line 3001 has * fields, not *"

    test compare-4.4 {a result file with a value that is not a number fails} -body {
        variable xor2
        set folder [copyRun $xor2 copy_nan]
        set path [file join $folder ideal.txt]
        set lines [split [readFile $path] \n]
        set row [regexp -all -inline {\S+} [lindex $lines 100]]
        lset row 3 nan
        lset lines 100 [join $row " "]
        writeFile $path [join $lines \n]
        analyse $folder [prepare [cellsNetlist $xor2]]
    } -returnCodes error -result "[generated copy_nan]/ideal.txt: line 101 holds 'nan', which is not a number"

    test compare-4.5 {a result file that stops before the end of the run fails} -body {
        variable xor2
        set folder [copyRun $xor2 copy_short]
        set path [file join $folder ideal.txt]
        set lines [split [string trim [readFile $path]] \n]
        writeFile $path [join [lrange $lines 0 [expr {[llength $lines] / 2}]] \n]\n
        analyse $folder [prepare [cellsNetlist $xor2]]
    } -returnCodes error -match glob -result "[generated copy_short]/ideal.txt: the waveform ends at * s, before the stop at * s"

    test compare-4.6 {a log with an ngspice error fails on that line} -body {
        variable xor2
        set folder [copyRun $xor2 copy_log_error]
        file copy -force [committed log_error.txt] [file join $folder compare.log]
        analyse $folder [prepare [cellsNetlist $xor2]]
    } -returnCodes error -match glob -result "[generated copy_log_error]/compare.log: Error: unknown subckt: *"

    test compare-4.7 {a log that stops before ngspice finishes fails} -body {
        variable xor2
        set folder [copyRun $xor2 copy_log_unfinished]
        file copy -force [committed log_unfinished.txt] [file join $folder compare.log]
        analyse $folder [prepare [cellsNetlist $xor2]]
    } -returnCodes error -result "[generated copy_log_unfinished]/compare.log: ngspice did not finish"

    test compare-4.8 {a log without one leakage line fails naming it} -body {
        variable xor2
        set folder [copyRun $xor2 copy_log_leakage]
        set path [file join $folder compare.log]
        writeFile $path [regsub -line {^leakage_kit_2 = .*$} [readFile $path] {}]
        analyse $folder [prepare [cellsNetlist $xor2]]
    } -returnCodes error -result "[generated copy_log_leakage]/compare.log: leakage_kit_2 is printed 0 times, not once"

    test compare-4.9 {an output off its rail at the end of a window fails} -body {
        variable xor2
        set folder [copyRun $xor2 copy_stuck]
        set path [file join $folder ideal.txt]
        set lines [split [string trim [readFile $path]] \n]
        set column [lsearch -exact [regexp -all -inline {\S+} [lindex $lines 0]] v(ideal_x)]
        set rows {}
        foreach line [lrange $lines 1 end] {
            set row [regexp -all -inline {\S+} $line]
            lset row $column 0.9
            lappend rows [join $row " "]
        }
        writeFile $path [join [list [lindex $lines 0] {*}$rows] \n]\n
        analyse $folder [prepare [cellsNetlist $xor2]]
    } -returnCodes error -match glob -result "abtrack_hd__dcvs_xor2_1 on ideal rails: X: 0.9 V at * s, not within 2*% of *"

    # The script on an ngspice stub

    test compare-5.1 {the script prints the figures of the run that the stub replays} -setup {
        variable xor2
        set from [lindex [simulated $xor2] 1]
        useStub 0 "cp '$from/ideal.txt' '$from/kit.txt' '$from/driven.txt' . && cat '$from/compare.log'"
        set kept [array get ::env SPICE_USERINIT_DIR]
        unset -nocomplain ::env(SPICE_USERINIT_DIR)
    } -body {
        set environment [signoffEnvironment script_replay [cellsNetlist $xor2]]
        lassign [script $environment] status output
        puts $output
        set printed [lsearch -all -inline -regexp [split $output \n] {^\w+ = }]
        set deck [readFile [generated script_replay/compare.sp]]
        list $status [expr {$printed eq [figures [lindex [simulated $xor2] 0]]}] \
            [file exists [generated script_replay/.spiceinit]] \
            [regexp -all -line {^tran } $deck] [regexp -all -line {^op$} $deck] \
            [regexp -line "^\\.include \"[dict get $environment SIGNOFF_HEADER]\"\$" $deck]
    } -cleanup {
        dropStub
        array set ::env $kept
    } -result {0 1 1 1 4 1}

    test compare-5.2 {the script leaves the start-up file to SPICE_USERINIT_DIR} -setup {
        variable xor2
        set from [lindex [simulated $xor2] 1]
        useStub 0 "cp '$from/ideal.txt' '$from/kit.txt' '$from/driven.txt' . && cat '$from/compare.log'"
    } -body {
        set environment [signoffEnvironment script_userinit [cellsNetlist $xor2]]
        dict set environment SPICE_USERINIT_DIR [generated bin]
        lassign [script $environment] status output
        list $status [file exists [generated script_userinit/.spiceinit]]
    } -cleanup {
        dropStub
    } -result {0 0}

    test compare-5.3 {the script exits non-zero when ngspice does} -setup {
        useStub 2 "echo ngspice-45 done"
    } -body {
        variable xor2
        lassign [script [signoffEnvironment script_status [cellsNetlist $xor2]]] status output
        list $status [lindex [split $output \n] end]
    } -cleanup {
        dropStub
    } -result [list 1 "compare: ngspice exited with status 2; see [generated script_status]/compare.log"]

    test compare-5.4 {the script exits non-zero when ngspice writes no result file} -setup {
        variable xor2
        set from [lindex [simulated $xor2] 1]
        useStub 0 "cat '$from/compare.log'"
    } -body {
        lassign [script [signoffEnvironment script_no_files [cellsNetlist $xor2]]] status output
        list $status [lindex [split $output \n] end]
    } -cleanup {
        dropStub
    } -result [list 1 "compare: [generated script_no_files]/ideal.txt: no such waveform file"]

    test compare-5.5 {the script needs the SIGNOFF variables} -body {
        script {SIGNOFF_NETLIST {} SIGNOFF_HEADER {} SIGNOFF_DIR {}}
    } -result {1 {compare: SIGNOFF_NETLIST is not set; signoff runs this bench}}

    # Simulation at tt_025C_1v80 against the Liberty views

    test compare-6.1 {every figure of both benches is a finite number} -body {
        variable xor2
        variable ao21
        set wrong {}
        foreach cell [list $xor2 $ao21] {
            set result [lindex [simulated $cell] 0]
            puts "compare: [describe [short [dict get $result cell]] [dict get $result ideal]]"
            puts "compare: [describe [short [dict get $result kit]] [dict get $result kit_ideal]]"
            dict for {name value} [figureDict $result] {
                if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                    lappend wrong "$name = $value"
                }
            }
        }
        set wrong
    } -result {}

    test compare-6.2 {the kit cells' worst delay agrees with the kit's tt Liberty} -body {
        variable xor2
        variable ao21
        variable kitLiberty
        variable kitTolerance
        set wrong {}
        foreach cell [list $xor2 $ao21] {
            set result [lindex [simulated $cell] 0]
            set kit [dict get $result kit]
            set measured [dict get [figureDict $result] [short $kit]_delay_ps]
            lassign [libertyWorst $kitLiberty $kit] table arc
            set share [off $measured [expr {$table * 1e3}]]
            puts [format "compare: %s worst delay %.1f ps, the kit's Liberty %.1f ps (%s), %+.1f%%" \
                [short $kit] $measured [expr {$table * 1e3}] $arc [expr {100 * $share}]]
            if {abs($share) > $kitTolerance} {
                lappend wrong [short $kit]
            }
        }
        set wrong
    } -result {}

    # Run the arc X from A when B_N as the characteriser does: from the
    # operating point at A B = 00, A rises and then falls
    test compare-6.3 {one dcvs_xor2_1 arc's delay agrees with the project's Liberty} -body {
        variable xor2
        variable liberty
        variable ownTolerance
        variable slew
        variable load
        set result [lindex [simulated $xor2 {0 2 0}] 0]
        set timing [arcGroup [group [libertyText $liberty] cell $xor2] X timing A B_N]
        set wrong {}
        foreach record [dict get $result ideal delays] {
            if {[dict get $record output] ne "X"} continue
            set edge [dict get $record edge]
            set table [interpolate [table [group $timing cell_$edge delay_7x7]] $slew $load]
            set share [off [dict get $record delay] [expr {$table * 1e-9}]]
            puts [format "compare: dcvs_xor2_1 X %s from A when B_N %.1f ps, the Liberty %.1f ps, %+.1f%%" \
                $edge [expr {[dict get $record delay] * 1e12}] [expr {$table * 1e3}] [expr {100 * $share}]]
            if {abs($share) > $ownTolerance} {
                lappend wrong $edge
            }
        }
        list [llength [dict get $result ideal delays]] $wrong
    } -result {4 {}}

    # The Liberty's internal energy of an arc is one whole event of the
    # pair, less the C V^2 of the load on the output that rises, so the
    # bench's event energy less that C V^2 is compared with it
    test compare-6.4 {the ideal-rail energy of one dcvs_xor2_1 arc agrees with the project's Liberty} -body {
        variable xor2
        variable liberty
        variable ownTolerance
        variable slew
        variable load
        set result [lindex [simulated $xor2 {0 2 0}] 0]
        set power [arcGroup [group [libertyText $liberty] cell $xor2] X internal_power A B_N]
        set charged [expr {$load * 1e-12 * [dict get $result vdd] ** 2}]
        set wrong {}
        foreach event [dict get $result ideal events] edge {rise fall} {
            set table [interpolate [table [group $power ${edge}_power energy_7x7]] $slew $load]
            set internal [expr {[dict get $event energy] - $charged}]
            set share [off $internal [expr {$table * 1e-12}]]
            puts [format "compare: dcvs_xor2_1 event with X %s, %.2f fJ less C V^2 %.2f fJ is %.2f fJ, the Liberty %s_power %.2f fJ, %+.1f%%" \
                $edge [expr {[dict get $event energy] * 1e15}] [expr {$charged * 1e15}] [expr {$internal * 1e15}] \
                $edge [expr {$table * 1e3}] [expr {100 * $share}]]
            if {abs($share) > $ownTolerance} {
                lappend wrong $edge
            }
        }
        set wrong
    } -result {}

    # Every change of dcvs_xor2_1 is one event of one arc to X, each of
    # which has one side state, so the walk's mean energy stands beside the
    # mean of rise_power and fall_power over the arcs to X, plus the C V^2
    test compare-6.5 {the printed ideal-rail energy of dcvs_xor2_1 agrees with the project's Liberty} -body {
        variable xor2
        variable liberty
        variable ownTolerance
        variable slew
        variable load
        set result [lindex [simulated $xor2] 0]
        set cellBody [group [libertyText $liberty] cell $xor2]
        set sums {}
        foreach entry [groups [group $cellBody pin X] internal_power] {
            set body [lindex $entry 1]
            lappend sums [expr {[interpolate [table [group $body rise_power energy_7x7]] $slew $load]
                + [interpolate [table [group $body fall_power energy_7x7]] $slew $load]}]
        }
        set charged [expr {$load * [dict get $result vdd] ** 2}]
        set expected [expr {1e3 * ([mean $sums] / 2 + $charged)}]
        set printed [dict get [figureDict $result] dcvs_xor2_1_energy_fj]
        set share [off $printed $expected]
        puts [format "compare: dcvs_xor2_1 %.2f fJ per event, the Liberty's mean over %d arcs to X %.2f fJ with C V^2, %+.1f%%" \
            $printed [llength $sums] $expected [expr {100 * $share}]]
        list [llength $sums] [expr {abs($share) <= $ownTolerance}]
    } -result {4 1}

    test compare-6.6 {each rail gets one capacitance, which agrees with the project's Liberty pin capacitance} -body {
        variable xor2
        variable ao21
        variable liberty
        variable ownTolerance
        set wrong {}
        set rails {}
        foreach cell [list $xor2 $ao21] {
            set result [lindex [simulated $cell] 0]
            set cellBody [group [libertyText $liberty] cell $cell]
            set words {}
            lappend rails [dict keys [dict get $result ideal capacitance]]
            dict for {rail value} [dict get $result ideal capacitance] {
                set table [attribute [group $cellBody pin $rail] capacitance]
                set share [off $value [expr {$table * 1e-12}]]
                lappend words [format "%s %.3f fF against %.3f fF, %+.1f%%" $rail [expr {$value * 1e15}] \
                    [expr {$table * 1e3}] [expr {100 * $share}]]
                if {abs($share) > $ownTolerance} {
                    lappend wrong "[short $cell] $rail"
                }
            }
            puts "compare: [short $cell] [join $words {; }]"
        }
        list $rails $wrong
    } -result {{{A A_N B B_N} {A1 A1_N A2 A2_N B1 B1_N}} {}}

    # Run tests/cases/compare/driven.sp, which drives dcvs_xor2_1 by two
    # copies of itself along the bench's walk and reads the driven cell's
    # own supply alone with ngspice's integral
    test compare-6.7 {the driven energy agrees with a second run of the driven cell's own supply} -body {
        variable xor2
        variable rerunTolerance
        set result [lindex [simulated $xor2] 0]
        set folder [generated driven_rerun]
        file delete -force $folder
        file mkdir $folder
        writeHeader [file join $folder header.spice] tt_025C_1v80
        file copy [extractedNetlist $xor2] [file join $folder cells.spice]
        file copy [committed driven.sp] [file join $folder driven.sp]
        puts "compare: ngspice on [committed driven.sp] in $folder"
        flush stdout
        ::abtrack::margin::simulate $folder driven.sp driven.log
        set text [::abtrack::analyse::check_log [file join $folder driven.log]]
        if {![regexp -line {^dut_energy_fj\s*=\s*(\S+)} $text -> rerun]} {
            error "no dut_energy_fj in driven.log"
        }
        set printed [dict get [figureDict $result] dcvs_xor2_1_driven_energy_fj]
        set share [off $printed $rerun]
        puts [format "compare: dcvs_xor2_1 driven %.2f fJ per event, the driven cell's supply alone %.2f fJ, %+.2f%%" \
            $printed $rerun [expr {100 * $share}]]
        expr {abs($share) <= $rerunTolerance}
    } -result 1

    file delete -force $scratch
    cleanupTests
}
namespace delete ::compareTest
