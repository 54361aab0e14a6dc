# Waveform measurements

namespace eval ::abtrack::measure {
    namespace export read_table column crossings delay slew settled charge energy worst
}

# Read a table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames.
# The result is a dict with the column names and one list of values per column.
# Every failure to read raises an error, because a short or garbled table
# would otherwise turn into a wrong figure.
proc ::abtrack::measure::read_table {path {names {}}} {
    set text [::abtrack::setup::read_text $path "no such waveform file"]

    # Read the header
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path: [llength $lines] lines, too few for a waveform"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "$path: the first column is '[lindex $header 0]', not time"
    }
    if {[llength $names] > 0 && $header ne [list time {*}$names]} {
        error "$path: columns '$header' differ from 'time $names'"
    }
    set width [llength $header]
    set columns [lrepeat $width {}]

    # Read the rows
    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path: line $number has [llength $fields] fields, not $width"
        }
        set index 0
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                    || [string match -nocase *inf* $field]} {
                error "$path: line $number holds '$field', which is not a number"
            }
            lset columns $index end+1 $field
            incr index
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "$path: time goes back at line $number"
        }
        set last $time
    }
    return [dict create path $path names $header columns $columns]
}

# Return one column of a table by name
proc ::abtrack::measure::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "[dict get $table path]: no column $name"
    }
    return [lindex [dict get $table columns] $index]
}

# Return the times at which a waveform crosses a level in one direction,
# between two times, by linear interpolation between samples.
# A crossing needs a sample strictly on each side of the level, or a
# sample on the level after one strictly before it.
proc ::abtrack::measure::crossings {times values level direction from to} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    set result {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 <= $from} continue
        set t0 [lindex $times $index-1]
        if {$t0 >= $to} break
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {$direction eq "rise"} {
            set crossed [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set crossed [expr {$v0 > $level && $v1 <= $level}]
        }
        if {!$crossed} continue
        set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$time > $from && $time <= $to} {
            lappend result $time
        }
    }
    return $result
}

# Return the last crossing in a window, or raise an error naming what is missing
proc ::abtrack::measure::last_crossing {times values level direction from to what} {
    set found [crossings $times $values $level $direction $from $to]
    if {[llength $found] == 0} {
        error "$what: no $direction through [format %.4g $level] V between [format %.4g $from] s and [format %.4g $to] s"
    }
    return [lindex $found end]
}

# Return the delay from the input's 50% point to the output's, in seconds.
# Each edge is the last crossing in the window, so that a glitch earlier in
# the window does not count as the transition.
proc ::abtrack::measure::delay {times input output vdd edges from to} {
    lassign $edges inputEdge outputEdge
    set half [expr {0.5 * $vdd}]
    set start [last_crossing $times $input $half $inputEdge $from $to "input"]
    set end [last_crossing $times $output $half $outputEdge $from $to "output"]
    return [expr {$end - $start}]
}

# Return the 20% to 80% transition time of an output edge, in seconds
proc ::abtrack::measure::slew {times output vdd edge from to} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    if {$edge eq "rise"} {
        set end [last_crossing $times $output $high rise $from $to "output"]
        set start [last_crossing $times $output $low rise $from $end "output"]
    } else {
        set end [last_crossing $times $output $low fall $from $to "output"]
        set start [last_crossing $times $output $high fall $from $end "output"]
    }
    return [expr {$end - $start}]
}

# Raise an error unless a waveform lies within a share of the supply of a
# level over the last sample of a window
proc ::abtrack::measure::settled {times values level vdd share at what} {
    set index [nearest $times $at]
    set value [lindex $values $index]
    if {abs($value - $level) > $share * $vdd} {
        error "$what: [format %.4g $value] V at [format %.4g [lindex $times $index]] s, not within [expr {100 * $share}]% of [format %.4g $level] V"
    }
    return $value
}

# Return the index of the last sample at or before a time
proc ::abtrack::measure::nearest {times at} {
    set index [expr {[llength $times] - 1}]
    while {$index > 0 && [lindex $times $index] > $at} {
        incr index -1
    }
    return $index
}

# Return the trapezoidal integral of a waveform between two times
proc ::abtrack::measure::integral {times values from to} {
    set sum 0.0
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t1 <= $from} continue
        if {$t0 >= $to} break
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]

        # Clip the segment to the window
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set va [expr {$v0 + $slope * ($a - $t0)}]
        set vb [expr {$v0 + $slope * ($b - $t0)}]
        set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return $sum
}

# Return the charge that an input source delivers in a window, over the
# swing, in farads. ngspice gives a source's current from its positive node
# through the source, so a source that drives its node up reads negative.
proc ::abtrack::measure::charge {times current vdd from to} {
    return [expr {-[integral $times $current $from $to] / $vdd}]
}

# Return the energy that the supplies at vdd deliver in a window, less the
# leakage power over the window and the C V^2 of the loads that rising
# outputs charge. currents is a list of supply current waveforms, with
# ngspice's sign, and charged is the sum of those loads.
proc ::abtrack::measure::energy {times currents vdd from to leakage charged} {
    set total 0.0
    foreach current $currents {
        set total [expr {$total - $vdd * [integral $times $current $from $to]}]
    }
    return [expr {$total - $leakage * ($to - $from) - $charged * $vdd * $vdd}]
}

# Return the greatest of a list of values with the index where it stands.
# The first of equal values wins, so the pick does not depend on rounding.
proc ::abtrack::measure::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set best 0
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "'$value' is not a number"
        }
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return [list [lindex $values $best] $best]
}
