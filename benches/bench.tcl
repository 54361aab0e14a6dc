# DCVS bench deck parts

# The flip, resolve and margin benches drive each DCVS cell through every
# ordered pair of different legal vectors in one transient. Each change of
# vector is a step of fixed length. Every input pair that changes ramps its
# two rails in opposite directions, so that they cross at half the supply at
# the step's start. An ideal source beside each output gives the rail that the
# output should reach, and the measurements compare the outputs with it.

namespace eval ::abtrack::bench {
    namespace export tour timing stimulus measure

    # Step length, rail ramp, first step and transient limits, in seconds
    variable step 3e-9
    variable ramp 50e-12
    variable start 1e-9
    variable sample 5e-12

    # Load on each output rail, in farads
    variable load 10e-15

    # Share of the supply within which an output counts as at its rail
    variable band 0.1
}

# Return a closed walk through every ordered pair of different vertices
# 0 .. count-1, starting and ending at 0, as a list of vertices. Each
# vertex of the complete directed graph has as many edges in as out, so
# Hierholzer's algorithm finds such a walk. Taking the least free edge
# first makes the walk the same on every run.
proc ::abtrack::bench::tour {count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "a tour needs two vertices or more, not '$count'"
    }
    for {set vertex 0} {$vertex < $count} {incr vertex} {
        set free($vertex) {}
        for {set other 0} {$other < $count} {incr other} {
            if {$other != $vertex} {
                lappend free($vertex) $other
            }
        }
    }
    set stack {0}
    set walk {}
    while {[llength $stack] > 0} {
        set vertex [lindex $stack end]
        if {[llength $free($vertex)] > 0} {
            set free($vertex) [lassign $free($vertex) next]
            lappend stack $next
        } else {
            lappend walk $vertex
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $walk]
}

# Return the step times of a tour of a given number of vectors: the time at
# which each step's inputs cross, and the time at which it ends, which is
# one ramp before the next step's inputs start to move
proc ::abtrack::bench::timing {vectors} {
    variable step
    variable ramp
    variable start
    set crossings {}
    set ends {}
    for {set index 0} {$index < $vectors} {incr index} {
        set crossing [expr {$start + $index * $step}]
        lappend crossings $crossing
        lappend ends [expr {$crossing + $step - $ramp}]
    }
    return [list $crossings $ends]
}

# Return a PWL source that holds a level per step and moves between steps
# in a ramp centred on each crossing
proc ::abtrack::bench::source {name node levels crossings rise} {
    set half [expr {$rise / 2.0}]
    set points [list 0 [lindex $levels 0]]
    set previous [lindex $levels 0]
    foreach level [lrange $levels 1 end] crossing [lrange $crossings 1 end] {
        if {$level != $previous} {
            lappend points [format %.9g [expr {$crossing - $half}]] $previous \
                [format %.9g [expr {$crossing + $half}]] $level
        }
        set previous $level
    }
    set values [lmap {time level} $points {format "%s %s" $time [expr {$level ? "{vdd}" : "0"}]}]
    return "$name $node 0 pwl([join $values { }])"
}

# Return the netlist lines that drive one instance of a cell through its
# tour: its input sources, the sources of the expected output rails, the
# instance and its loads. tag makes the node names unique in the deck, and
# subckt names the subcircuit to instantiate.
proc ::abtrack::bench::stimulus {description cell subckt tag ports} {
    variable ramp
    variable load
    set states [dict get $description states]
    set walk [tour [llength $states]]
    lassign [timing [llength $walk]] crossings ends

    set lines [list "* $cell, instance $tag, [expr {[llength $walk] - 1}] changes"]
    foreach input [dict get $description inputs] {
        set levels [lmap vertex $walk {dict get [lindex $states $vertex] $input}]
        set node "[string tolower $input]_$tag"
        lappend lines [source "v$node" $node $levels $crossings $ramp]
    }
    foreach output [dict get $description outputs] {
        set function [dict get $description functions $output]
        set levels [lmap vertex $walk {
            ::abtrack::setup::evaluate $function [lindex $states $vertex] "$cell $output"
        }]
        set node "expect_[string tolower $output]_$tag"
        lappend lines [source "v$node" $node $levels $crossings 1e-12]
    }

    # Instance with its supplies on vdd and ground
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend nodes vdd }
            VGND - VNB { lappend nodes 0 }
            default { lappend nodes "[string tolower $port]_$tag" }
        }
    }
    lappend lines "x$tag [join $nodes { }] $subckt"
    foreach output [dict get $description outputs] {
        set node "[string tolower $output]_$tag"
        lappend lines "cload_$node $node 0 [format %g $load]"
    }
    return $lines
}

# Return the vectors that the measurements of one instance read
proc ::abtrack::bench::probes {description tag} {
    set names {}
    foreach output [dict get $description outputs] {
        set node [string tolower $output]_$tag
        lappend names "v($node)" "v(expect_$node)"
    }
    return $names
}

# Return the control lines that measure one instance of a DCVS cell after
# the transient has been linearised on the sample step. They set
#   swing_TAG    the least signed separation of the output pair at the end
#                of each step, 100 (V(expected high) - V(expected low)) / vdd
#   correct_TAG  1 when both outputs stand within the band of their expected
#                rails at the end of every step, else 0
#   settle_TAG   the slowest settling over all changes, from the input
#                crossing until the later output enters the band, in s; a
#                change that never settles counts its whole step
proc ::abtrack::bench::measure {description tag} {
    variable sample
    variable band
    lassign [dict get $description outputs] trueOutput complementOutput
    set x [string tolower $trueOutput]_$tag
    set xn [string tolower $complementOutput]_$tag
    set walk [tour [llength [dict get $description states]]]
    lassign [timing [llength $walk]] crossings ends

    set lines [list \
        "let sign_$tag = 2 * v(expect_$x) / v(vdd) - 1" \
        "let sep_$tag = 100 * (v($x) - v($xn)) * sign_$tag / v(vdd)" \
        "let bad_$tag = (abs(v($x) - v(expect_$x)) gt $band * v(vdd)) or (abs(v($xn) - v(expect_$xn)) gt $band * v(vdd))"]

    # Measure each change, the first vector being only the start.
    # The least and greatest are kept as running figures, because compose
    # reads a list such as "100 -100" as a difference.
    lappend lines "let swing_$tag = 1e9" "let correct_$tag = 1" "let settle_$tag = 0"
    set index 0
    foreach crossing [lrange $crossings 1 end] end [lrange $ends 1 end] {
        incr index
        set first [expr {round($crossing / $sample)}]
        set last [expr {round($end / $sample)}]
        set step "${tag}_$index"
        lappend lines \
            "let swing_$step = sep_$tag\[$last\]" \
            "let ok_$step = 1 - bad_$tag\[$last\]" \
            "let late_$step = vecmax(bad_$tag\[$first,$last\] * time\[$first,$last\])" \
            [format "let settle_%s = (late_%s gt 0) * (late_%s + %g - %.6g)" \
                $step $step $step $sample $crossing] \
            "let swing_$tag = (swing_$step lt swing_$tag) * swing_$step + (swing_$step ge swing_$tag) * swing_$tag" \
            "let correct_$tag = correct_$tag * ok_$step" \
            "let settle_$tag = (settle_$step gt settle_$tag) * settle_$step + (settle_$step le settle_$tag) * settle_$tag"
    }
    return $lines
}
