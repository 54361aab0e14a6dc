# Characterisation run reader

namespace eval ::abtrack::analyse {
    namespace export check_log leakage run
}

# Raise an error when an ngspice log shows a failed run
proc ::abtrack::analyse::check_log {path} {
    set text [::abtrack::setup::read_text $path "no ngspice log"]
    foreach pattern {
        {\merror\M}
        {timestep too small}
        {singular matrix}
        {iteration limit reached}
        {simulation interrupted}
        {\mno such vector\M}
        {\mabort}
    } {
        if {[regexp -nocase -line "^.*$pattern.*\$" $text line]} {
            error "$path: [string trim $line]"
        }
    }
    if {![regexp {ngspice-\d+ done} $text]} {
        error "$path: ngspice did not finish"
    }
    return $text
}

# Return the leakage of each legal state, in watts, from the printed lines
# leakage_N = VALUE of an ngspice log. Each state must appear once.
proc ::abtrack::analyse::leakage {text count what} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^leakage_(\d+)\s*=\s*(\S+)\s*$} $line -> index value]} {
            if {[regexp {^leakage_} $line]} {
                error "$what: cannot read '$line'"
            }
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "$what: leakage_$index is '$value', not a number"
        }
        if {[dict exists $result $index]} {
            error "$what: leakage_$index is printed twice"
        }
        dict set result $index $value
    }
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $result $index]} {
            error "$what: no leakage_$index in the log"
        }
        lappend values [dict get $result $index]
    }
    if {[dict size $result] != $count} {
        error "$what: [dict size $result] leakage states printed, not $count"
    }
    return $values
}

# Measure one transient: both edges of one input group, at one grid point.
# Returns a dict with, for each edge (1 when the group rises, 2 when it
# falls), the supply energy and the charge of each switching input, and
# for each arc that switches, its output, delays and slews on both edges.
proc ::abtrack::analyse::transient {path description sweep vdd ton toff stop load leakages} {
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set table [::abtrack::measure::read_table $path [::abtrack::deck::vectors $description]]
    set times [::abtrack::measure::column $table time]
    set group [dict get $sweep group]

    # Check that the table reaches the end of the run.
    # The deck prints the stop time to six digits, so the last sample may
    # fall short of it by a few parts in a million. The message prints
    # seven digits, so that two times a part in 10^5 apart differ in it.
    if {[lindex $times end] < $stop * (1.0 - 1e-5)} {
        error "$path: the waveform ends at [format %.7g [lindex $times end]] s, before the stop at [format %.7g $stop] s"
    }
    set state [dict get $sweep state]
    set true [lindex $group 0]

    # Check the levels before each edge and at the end
    set raised $state
    dict set raised $true 1
    if {[llength $group] == 2} {
        dict set raised [lindex $group 1] 0
    }
    set checks [list $state $ton $raised $toff $state $stop]
    foreach output $outputs {
        set wave [::abtrack::measure::column $table "v([string tolower $output])"]
        set function [dict get $description functions $output]
        foreach {values at} $checks {
            set level [expr {[::abtrack::setup::evaluate $function $values $output] ? $vdd : 0.0}]
            ::abtrack::measure::settled $times $wave $level $vdd 0.02 $at "$path: $output"
        }
    }

    # Measure energy and charge on each edge
    set supplies [list [::abtrack::measure::column $table i(vvpwr)] [::abtrack::measure::column $table i(vvpb)]]
    set result {}
    set edges [list 1 $ton $toff [lindex $leakages 1] 2 $toff $stop [lindex $leakages 0]]
    foreach {edge from to leakage} $edges {
        set rising {}
        foreach entry [dict get $sweep outputs] {
            lassign $entry output arc risesFirst
            if {($edge == 1) == $risesFirst} {
                dict set rising $output 1
            }
        }
        set rising [dict size $rising]
        dict set result energy $edge [::abtrack::measure::energy $times $supplies $vdd \
            $from $to $leakage [expr {$rising * $load}]]
        foreach rail $group {
            set current [::abtrack::measure::column $table "i(v[string tolower $rail])"]
            dict set result charge $edge $rail [::abtrack::measure::charge $times $current $vdd $from $to]
        }
    }

    # Measure delay and slew of each arc, from its own rail
    foreach entry [dict get $sweep outputs] {
        lassign $entry output arc risesFirst
        set rail [lindex [dict get $description arcs] $arc 1]
        set railRisesFirst [expr {$rail eq $true}]
        set input [::abtrack::measure::column $table "v([string tolower $rail])"]
        set wave [::abtrack::measure::column $table "v([string tolower $output])"]
        foreach {edge from to} [list 1 $ton $toff 2 $toff $stop] {
            set inputEdge [expr {($edge == 1) == $railRisesFirst ? "rise" : "fall"}]
            set outputEdge [expr {($edge == 1) == $risesFirst ? "rise" : "fall"}]
            set delay [::abtrack::measure::delay $times $input $wave $vdd \
                [list $inputEdge $outputEdge] $from $to]
            set slew [::abtrack::measure::slew $times $wave $vdd $outputEdge $from $to]
            dict set result arcs $arc $outputEdge [dict create \
                output $output delay $delay slew $slew edge $edge]
        }
    }
    return $result
}

# Read every transient and the leakage of one cell at one corner, and
# return its Liberty figures in the Liberty's units: ns, pF, pJ and nW.
# Where several side states feed one arc, each table entry takes the
# slowest delay, the slowest slew and the greatest energy among them.
proc ::abtrack::analyse::run {folder setup cell corner} {
    set description [dict get $setup cells $cell]
    set vdd [dict get $corner vdd]
    set what "$cell at [dict get $corner name]"
    set text [check_log [file join $folder deck.log]]

    # Leakage of each legal state
    set states [dict get $description states]
    set leakages [leakage $text [llength $states] $what]
    set result [dict create leakage {}]
    foreach state $states value $leakages {
        dict lappend result leakage [list $state [expr {$value * 1e9}]]
    }

    # Transients at every grid point
    set slews [dict get $setup slews]
    set loads [dict get $setup loads]
    lassign [dict get $setup capacitance_point] capSlew capLoad
    set figures {}
    set charges {}
    set sweepIndex 0
    foreach sweep [dict get $description sweeps] {
        set state [dict get $sweep state]
        set group [dict get $sweep group]
        set raised $state
        dict set raised [lindex $group 0] 1
        if {[llength $group] == 2} {
            dict set raised [lindex $group 1] 0
        }
        set before [leakage_of $result $state]
        set after [leakage_of $result $raised]
        set slewIndex 0
        foreach slew $slews {
            incr slewIndex
            set ramp [::abtrack::deck::ramp $setup $slew]
            set loadIndex 0
            foreach load $loads {
                incr loadIndex
                set farads [expr {$load * 1e-12}]
                set window [::abtrack::deck::window $ramp $farads]
                set ton 2e-11
                set toff [expr {$ton + $window}]
                set stop [expr {$toff + $window}]
                set path [file join $folder [::abtrack::deck::data_file $sweepIndex $slewIndex $loadIndex]]
                set measured [transient $path $description $sweep $vdd $ton $toff $stop $farads \
                    [list [expr {$before * 1e-9}] [expr {$after * 1e-9}]]]

                # Keep each arc's figures at this point
                dict for {arc edges} [dict get $measured arcs] {
                    dict for {outputEdge values} $edges {
                        set edge [dict get $values edge]
                        set key [list $arc $slewIndex $loadIndex $outputEdge]
                        dict lappend figures $key [list \
                            [expr {[dict get $values delay] * 1e9}] \
                            [expr {[dict get $values slew] * 1e9}] \
                            [expr {[dict get $measured energy $edge] * 1e12}]]
                    }
                }

                # Keep the input charges at the capacitance point
                if {$slewIndex == $capSlew && $loadIndex == $capLoad} {
                    dict for {edge rails} [dict get $measured charge] {
                        dict for {rail charge} $rails {
                            set rises [expr {($edge == 1) == ($rail eq [lindex $group 0])}]
                            set direction [expr {$rises ? "rise" : "fall"}]
                            set sign [expr {$rises ? 1.0 : -1.0}]
                            dict lappend charges [list $rail $direction] [expr {$sign * $charge * 1e12}]
                        }
                    }
                }
            }
        }
        incr sweepIndex
    }

    # Fold the side states of each arc into its tables
    set arcs {}
    set arcIndex 0
    foreach arc [dict get $description arcs] {
        foreach {outputEdge delayTable slewTable powerTable} {
                rise cell_rise rise_transition rise_power
                fall cell_fall fall_transition fall_power} {
            set delays {}
            set slewValues {}
            set energies {}
            for {set slewIndex 1} {$slewIndex <= [llength $slews]} {incr slewIndex} {
                set delayRow {}
                set slewRow {}
                set energyRow {}
                for {set loadIndex 1} {$loadIndex <= [llength $loads]} {incr loadIndex} {
                    set key [list $arcIndex $slewIndex $loadIndex $outputEdge]
                    if {![dict exists $figures $key]} {
                        error "$what: no $outputEdge of arc $arcIndex at point $slewIndex,$loadIndex"
                    }
                    set entries [dict get $figures $key]
                    lappend delayRow [lindex [::abtrack::measure::worst [lmap entry $entries {lindex $entry 0}]] 0]
                    lappend slewRow [lindex [::abtrack::measure::worst [lmap entry $entries {lindex $entry 1}]] 0]
                    lappend energyRow [lindex [::abtrack::measure::worst [lmap entry $entries {lindex $entry 2}]] 0]
                }
                lappend delays $delayRow
                lappend slewValues $slewRow
                lappend energies $energyRow
            }
            dict set arcs $arcIndex $delayTable $delays
            dict set arcs $arcIndex $slewTable $slewValues
            dict set arcs $arcIndex $powerTable $energies
        }
        incr arcIndex
    }
    dict set result arcs $arcs

    # Average the charges into capacitances
    set capacitance {}
    foreach input [dict get $description inputs] {
        foreach direction {rise fall} {
            set key [list $input $direction]
            if {![dict exists $charges $key]} {
                error "$what: $input never ${direction}s in a transient"
            }
            set values [dict get $charges $key]
            dict set capacitance $input $direction [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        }
    }
    dict set result capacitance $capacitance
    return $result
}

# Return the leakage in nW of one state from a result
proc ::abtrack::analyse::leakage_of {result state} {
    foreach entry [dict get $result leakage] {
        if {[lindex $entry 0] eq $state} {
            return [lindex $entry 1]
        }
    }
    error "no leakage for state $state"
}
