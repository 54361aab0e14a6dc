# Characterisation setup reader

namespace eval ::abtrack::setup {
    namespace export load corners evaluate legal_states sweeps waveform edge share_time
}

# Return a file's text, or raise an error that names the file and what is missing
proc ::abtrack::setup::read_text {path missing} {
    if {![file isfile $path]} {
        error "$path: $missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a setup file, which is comment lines and one dict literal, as data
proc ::abtrack::setup::read_dict {path what} {
    set text [read_text $path "no such $what file"]
    set body {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }
    if {![string is list $body] || [llength $body] % 2 != 0} {
        error "$path: not a dict of keys and values"
    }
    return $body
}

# Load the setup of a library and check every cell's description
proc ::abtrack::setup::load {path root} {
    set setup [read_dict $path "setup"]
    foreach key {library config limits netlists lef corners verilog_corner slews loads
            verilog_point capacitance_point cells} {
        if {![dict exists $setup $key]} {
            error "$path: no $key"
        }
    }

    # Check the grid
    foreach key {slews loads} {
        set values [dict get $setup $key]
        if {[llength $values] < 2} {
            error "$path: $key needs two values or more"
        }
        set last 0
        foreach value $values {
            if {![string is double -strict $value] || !($value > $last) || $value == Inf} {
                error "$path: $key must rise from above zero, and '$value' does not"
            }
            set last $value
        }
    }
    foreach key {verilog_point capacitance_point} {
        lassign [dict get $setup $key] slew load
        if {[llength [dict get $setup $key]] != 2
                || ![string is integer -strict $slew] || ![string is integer -strict $load]
                || $slew < 1 || $slew > [llength [dict get $setup slews]]
                || $load < 1 || $load > [llength [dict get $setup loads]]} {
            error "$path: $key must be a slew and a load index, counted from 1"
        }
    }

    # Read the corners from the limits file
    set known [corners [file join $root [dict get $setup limits]]]
    set chosen {}
    foreach name [dict get $setup corners] {
        if {![dict exists $known $name]} {
            error "$path: corner $name is not in [dict get $setup limits]"
        }
        dict set chosen $name [dict get $known $name]
    }
    dict set setup corners $chosen
    dict set setup waveform [waveform [file join $root [dict get $setup config]]]
    if {![dict exists $chosen [dict get $setup verilog_corner]]} {
        error "$path: the Verilog corner [dict get $setup verilog_corner] is not characterised"
    }

    # Check each cell
    dict for {cell description} [dict get $setup cells] {
        dict set setup cells $cell [check_cell $path $cell $description]
    }
    return $setup
}

# Read the [[corner]] tables of a signoff limits file.
# Only the corner tables are read. Each holds lines of key = value, where a
# value is a quoted word or a number, and any other line there is an error.
proc ::abtrack::setup::corners {path} {
    set lines [split [read_text $path "no such limits file"] \n]

    set result {}
    set current {}
    set inside 0
    set number 0
    foreach line [concat $lines [list {[end]}]] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {[string match {\[*} $text]} {
            if {$inside} {
                if {![dict exists $current name]} {
                    error "$path: a corner before line $number has no name"
                }
                foreach key {process vdd temp} {
                    if {![dict exists $current $key]} {
                        error "$path: corner [dict get $current name] has no $key"
                    }
                }
                dict set result [dict get $current name] $current
            }
            set inside [expr {$text eq {[[corner]]}}]
            set current [dict create res nom cap nom]
            continue
        }
        if {!$inside || $text eq ""} continue
        if {[regexp {^(\w+)\s*=\s*"([\w.-]+)"$} $text -> key value]} {
            dict set current $key $value
        } elseif {[regexp {^(\w+)\s*=\s*(\S+)$} $text -> key value]
                && [string is double -strict $value]} {
            dict set current $key $value
        } else {
            error "$path: line $number in a corner is not key = value: $line"
        }
    }
    if {[dict size $result] == 0} {
        error "$path: no corner"
    }
    return $result
}

# Read the input edge of a signoff configuration, its [models] waveform, as
# a list of time and share of swing pairs. A configuration with no waveform
# gives the straight ramp that signoff then takes. The waveform must be one
# line of pairs, start at share 0, end at 1, and never go back in time or
# share.
proc ::abtrack::setup::waveform {path} {
    set table {}
    set found {}
    set number 0
    foreach line [split [read_text $path "no such configuration"] \n] {
        incr number
        set text [string trim [regsub {#.*$} $line {}]]
        if {[regexp {^\[+([^\]]*)\]+$} $text -> table]} continue
        if {$table eq "models" && [regexp {^waveform\s*=(.*)$} $text -> value]} {
            if {$found ne ""} {
                error "$path: line $number gives a second waveform"
            }
            set found [list $number [string trim $value]]
        }
    }
    if {$found eq ""} {
        return {{0 0} {1 1}}
    }
    lassign $found number value
    if {![regexp {^\[\s*(\[[^\[\]]*\]\s*,?\s*)+\]$} $value]} {
        error "$path: line $number: the waveform is not one line of \[time, share\] pairs"
    }
    set points {}
    foreach {- time share} [regexp -all -inline {\[\s*([^,\[\]]+?)\s*,\s*([^,\[\]]+?)\s*\]} [string range $value 1 end-1]] {
        foreach number [list $time $share] {
            if {![string is double -strict $number]} {
                error "$path: '$number' in the waveform is not a number"
            }
        }
        lappend points [list $time $share]
    }
    if {[llength $points] < 2 || [lindex $points 0 1] != 0 || [lindex $points end 1] != 1} {
        error "$path: the waveform must run from share 0 to share 1"
    }
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        if {[lindex $point 0] <= [lindex $previous 0] || [lindex $point 1] < [lindex $previous 1]} {
            error "$path: the waveform goes back at \[[join $point {, }]\]"
        }
    }
    return $points
}

# Return the time at which a list of time and share points first reaches a
# share, between two points
proc ::abtrack::setup::share_time {points share} {
    foreach previous [lrange $points 0 end-1] point [lrange $points 1 end] {
        lassign $previous t0 s0
        lassign $point t1 s1
        if {$s0 <= $share && $share <= $s1 && $s1 > $s0} {
            return [expr {$t0 + ($share - $s0) * ($t1 - $t0) / ($s1 - $s0)}]
        }
    }
    error "the waveform never reaches share $share"
}

# Return an input edge of a 20% to 80% slew in seconds, as a waveform scaled
# in time so that it takes the slew between those shares: a dict of the
# points, each a time from the edge's start and a share, the duration and
# the time at which the edge crosses half the swing
proc ::abtrack::setup::edge {waveform slew} {
    set scale [expr {$slew / ([share_time $waveform 0.8] - [share_time $waveform 0.2])}]
    set start [lindex $waveform 0 0]
    set points [lmap point $waveform {
        list [expr {([lindex $point 0] - $start) * $scale}] [lindex $point 1]
    }]
    return [dict create points $points duration [lindex $points end 0] half [share_time $points 0.5]]
}

# Check one cell's description and add its groups, legal states and sweeps
proc ::abtrack::setup::check_cell {path cell description} {
    foreach key {supplies inputs pairs functions arcs} {
        if {![dict exists $description $key]} {
            error "$path: $cell has no $key"
        }
    }
    set inputs [dict get $description inputs]
    set pairs [dict get $description pairs]
    if {[llength $pairs] % 2 != 0} {
        error "$path: $cell has an odd pairs list"
    }

    # Group the inputs, a pair or a lone input each
    set groups {}
    set paired {}
    foreach {true complement} $pairs {
        foreach rail [list $true $complement] {
            if {$rail ni $inputs} {
                error "$path: $cell pairs $rail, which is not an input"
            }
            if {$rail in $paired} {
                error "$path: $cell pairs $rail twice"
            }
            lappend paired $rail
        }
        lappend groups [list $true $complement]
    }
    foreach input $inputs {
        if {$input ni $paired} {
            lappend groups [list $input]
        }
    }
    dict set description groups $groups
    dict set description states [legal_states $groups]

    # Check the functions over every legal state
    set outputs [dict keys [dict get $description functions]]
    dict set description outputs $outputs
    foreach state [dict get $description states] {
        foreach output $outputs {
            evaluate [dict get $description functions $output] $state "$cell $output"
        }
    }

    # Check each arc's names and when
    set index 0
    foreach arc [dict get $description arcs] {
        if {[llength $arc] != 3} {
            error "$path: $cell arc '$arc' is not {output rail when}"
        }
        lassign $arc output rail when
        if {$output ni $outputs} {
            error "$path: $cell arc $index names output $output, which has no function"
        }
        if {$rail ni $inputs} {
            error "$path: $cell arc $index names input $rail, which is not an input"
        }
        foreach state [dict get $description states] {
            if {$when ne ""} {
                evaluate $when $state "$cell arc $output from $rail, when"
            }
        }
        incr index
    }

    lassign [sweeps $cell $description] sweeps senses opposite
    dict set description sweeps $sweeps
    dict set description senses $senses
    dict set description opposite $opposite
    return $description
}

# Return every legal input state as a dict of rail values
proc ::abtrack::setup::legal_states {groups} {
    set states [list {}]
    foreach group $groups {
        set next {}
        foreach state $states {
            foreach value {0 1} {
                set extended $state
                dict set extended [lindex $group 0] $value
                if {[llength $group] == 2} {
                    dict set extended [lindex $group 1] [expr {!$value}]
                }
                lappend next $extended
            }
        }
        set states $next
    }
    return $states
}

# Evaluate a Liberty function of rails in a state, to 0 or 1.
# Only ! & | and parentheses are accepted, so that the precedence of ^,
# which Liberty and Tcl rank differently, never comes into question.
proc ::abtrack::setup::evaluate {function state what} {
    set tokens [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[!&|()]|\S} $function]
    if {[llength $tokens] == 0} {
        error "$what: an empty function"
    }
    set text {}
    foreach token $tokens {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $state $token]} {
                error "$what: '$token' is no input"
            }
            append text [dict get $state $token]
        } elseif {$token in {! & | ( )}} {
            append text " $token "
        } else {
            error "$what: '$token' is not one of ! & | ( ) or a name"
        }
    }
    if {[catch {expr $text} value]} {
        error "$what: cannot read '$function'"
    }
    return [expr {$value ? 1 : 0}]
}

# Derive the transients of a cell: one for each input group and each legal
# state of the other groups in which an output changes. Each output that
# changes is given, for each rail of the group, to the one arc from that rail
# whose when holds, so a pair's change is timed from both of its rails, and
# the arc's sense follows from the direction of its rail. The arc from the
# rail that moves against the output is an opposite arc: it times the same
# event as its partner and carries no energy of its own.
proc ::abtrack::setup::sweeps {cell description} {
    set groups [dict get $description groups]
    set arcs [dict get $description arcs]
    set result {}
    set used {}
    set senses {}
    set opposite {}
    foreach group $groups {
        set true [lindex $group 0]
        foreach state [dict get $description states] {
            if {[dict get $state $true] != 0} continue

            # Raise the group
            set raised $state
            dict set raised $true 1
            if {[llength $group] == 2} {
                dict set raised [lindex $group 1] 0
            }

            set outputs {}
            foreach output [dict get $description outputs] {
                set function [dict get $description functions $output]
                set before [evaluate $function $state "$cell $output"]
                set after [evaluate $function $raised "$cell $output"]
                if {$before == $after} continue

                # Find the arc from each rail of the group
                set outputRises [expr {$after > $before}]
                foreach rail $group {
                    set found {}
                    set index 0
                    foreach arc $arcs {
                        lassign $arc name from when
                        if {$name eq $output && $from eq $rail
                                && ($when eq "" || [evaluate $when $state "$cell when"])} {
                            lappend found $index
                        }
                        incr index
                    }
                    if {[llength $found] != 1} {
                        error "$cell: [llength $found] arcs to $output from $rail fit a change of $true from [side $state $group]"
                    }
                    set index [lindex $found 0]
                    set railRises [expr {$rail eq $true}]
                    set sense [expr {$railRises == $outputRises ? "positive_unate" : "negative_unate"}]
                    if {[dict exists $senses $index] && [dict get $senses $index] ne $sense} {
                        error "$cell: the arc to $output from $rail is both positive and negative"
                    }
                    depends $cell $description $output $rail $group $state
                    dict set senses $index $sense
                    dict set used $index 1
                    if {[llength $group] == 2 && $railRises != $outputRises} {
                        dict set opposite $index 1
                    }
                    lappend outputs [list $output $index $outputRises]
                }
            }
            if {[llength $outputs] > 0} {
                lappend result [dict create group $group state $state outputs $outputs]
            }
        }
    }

    # Check that every arc is exercised and that its when allows no
    # state in which the output holds still
    set index 0
    foreach arc $arcs {
        if {![dict exists $used $index]} {
            error "$cell: no legal change exercises the arc to [lindex $arc 0] from [lindex $arc 1]"
        }
        incr index
    }
    set index 0
    foreach arc $arcs {
        lassign $arc output rail when
        foreach candidate $groups {
            if {$rail in $candidate} {
                set group $candidate
            }
        }
        foreach state [dict get $description states] {
            if {[dict get $state [lindex $group 0]] != 0} continue
            if {$when ne "" && ![evaluate $when $state "$cell when"]} continue
            set hit 0
            foreach sweep $result {
                if {[dict get $sweep group] eq $group && [dict get $sweep state] eq $state} {
                    foreach entry [dict get $sweep outputs] {
                        if {[lindex $entry 1] == $index} {
                            set hit 1
                        }
                    }
                }
            }
            if {!$hit} {
                error "$cell: the when of the arc to $output from $rail allows [side $state $group], where the arc does not switch"
            }
        }
        incr index
    }

    return [list $result $senses [lsort -integer [dict keys $opposite]]]
}

# Raise an error unless an output's function moves with one rail of a group
# alone, for some level of the other rail. Static timing holds the side rails
# by case analysis and keeps an arc only where the function depends on its
# rail, so each rail of a pair must appear in the function beside its
# partner. Between two legal states such a move always has the arc's sense.
proc ::abtrack::setup::depends {cell description output rail group state} {
    set function [dict get $description functions $output]
    set partners [lsearch -all -inline -exact -not $group $rail]
    set levels [expr {[llength $partners] == 0 ? {{}} : {0 1}}]
    foreach level $levels {
        set low $state
        foreach partner $partners {
            dict set low $partner $level
        }
        set high $low
        dict set low $rail 0
        dict set high $rail 1
        set change [expr {[evaluate $function $high "$cell $output"] - [evaluate $function $low "$cell $output"]}]
        if {$change != 0} {
            return
        }
    }
    set held [expr {[llength $partners] == 0 ? "" : " for either level of [join $partners { }]"}]
    error "$cell: $output does not follow $rail with [side $state $group]$held, so static timing would drop the arc from $rail"
}

# Describe a state without one group, for messages
proc ::abtrack::setup::side {state group} {
    set words {}
    dict for {rail value} $state {
        if {$rail ni $group} {
            lappend words $rail=$value
        }
    }
    if {[llength $words] == 0} {
        return "no side input"
    }
    return [join $words " "]
}
