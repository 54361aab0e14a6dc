# Static timing against transistors bench

# A command bench that signoff runs once for each corner with a Liberty:
#   tclsh benches/sta.tcl          the centre run
#   tclsh benches/sta.tcl slews    the slew run
# $SIGNOFF_NETLIST holds one DCVS cell and the library's inv_1, both
# extracted from their layouts. The centre run drives the DCVS cell's input
# pairs from four kinds of driver, side by side in one deck:
#   true        the true rail is a ramp, and an inv_1 on it makes
#               the complement rail, as the routed block makes a_n from a
#   complement  the complement rail is the ramp, and an inv_1 on it makes
#               the true rail
#   inverted    an inv_1 on the ramp makes the true rail, and a second inv_1
#               on the true rail makes the complement rail
#   dcvs        a copy of the DCVS cell wired as a buffer makes both rails
#               from two ramps that cross at half the supply
# Its ramps slew in 0.1223 ns from 20% to 80% of the supply, the centre of
# the Liberty's grid. The slew run drives the pairs with the true kind alone,
# once at each input slew of the Liberty's grid, with one copy of the cell
# for each slew in the same deck. Every ramp has the input waveform of
# signoff/hd.toml, and each output of the cell under test carries 7.1 fF,
# the centre of the Liberty's grid. Each change has the history that the
# characteriser gives its arcs: for each input pair and each side state in
# which an output switches, one transient starts at the operating point
# with the pair low, raises the pair and lowers it again one step later.
# The spread over other histories is the subject of the pending row
# abtrack:char:history.
#
# OpenSTA then reads the corner's shipped Liberty and a Verilog netlist of the
# same circuits, with the ramps as input ports of the same transition, the
# same loads and no wire parasitics on either side. For every output edge of
# every change it takes STA's greatest and least arrival from the ramps that
# move, with the side pairs held by case analysis. It prints, for the DCVS
# cell CELL, a name without the library prefix:
#   CELL_late_pct    the greatest transistor delay as a percentage of STA's
#                    greatest delay of the same edge
#   CELL_early_pct   the least transistor delay as a percentage of STA's
#                    least delay of the same edge
#   CELL_late_DRIVER_pct, CELL_early_DRIVER_pct   the same for one circuit,
#                    named by its kind, and in the slew run by its slew too
# A late figure over 105 or an early one under 95 is a timing view that lets
# a block pass that the transistors fail. Every STA delay of the bench must
# be 40 ps or more, where 5% is the wider of the specification's 5% or 2 ps.
# The bench exits non-zero when ngspice or OpenSTA fails, a file is missing
# or garbled, STA finds no path for an edge, or an output is off its rail at
# the end of a window.

namespace eval ::abtrack::sta {
    namespace export prepare circuits spice_lines verilog_lines queries sta_script arrivals \
        bounds judge figures describe run

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Kinds of driver of the centre run, in the order of the deck, and the
    # kind of the slew run
    variable kinds {true complement inverted dcvs}
    variable slewKind true

    # Ramp slew of the centre run from 20% to 80% of the supply and load on
    # each output of the cell under test, in seconds and farads
    variable slew 0.1223e-9
    variable load 7.1e-15

    # Least first crossing and step between changes, time step limit and the
    # time before the ramps start to move at which each window opens, in
    # seconds
    variable start 1e-9
    variable step 3e-9
    variable sample 5e-12
    variable guard 50e-12

    # Time from the start of the deck to the start of the slowest ramp, and
    # from its end to the end of its window, in seconds. Slow ramps move the
    # first crossing and lengthen the step by these.
    variable lead 0.5e-9
    variable settle 1.5e-9

    # Share of the supply within which an output counts as settled
    variable band 0.02

    # Least STA delay, in seconds, at which 5% is at least 2 ps
    variable shortest 40e-12

    # Solver options of the characteriser's decks
    variable options ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.15 chgtol=1e-16"
}
source [file join $::abtrack::sta::root benches compare.tcl]

# Return the node of a port of the cell under test in one circuit
proc ::abtrack::sta::node {name rail} {
    return ${name}_[string tolower $rail]
}

# Return the changes of a cell's transients, two for each sweep of the setup:
# the pair rises from the sweep's state, then falls back. Each change is a
# dict of its sweep, the states before and after, the group that moves,
# whether its true rail rises, and each output that switches with its edge.
proc ::abtrack::sta::changes {description} {
    set result {}
    set index 0
    foreach sweep [dict get $description sweeps] {
        set state [dict get $sweep state]
        set group [dict get $sweep group]
        set raised $state
        dict set raised [lindex $group 0] 1
        dict set raised [lindex $group 1] 0
        foreach {before after rises} [list $state $raised 1 $raised $state 0] {
            set outputs {}
            foreach output [dict get $description outputs] {
                set function [dict get $description functions $output]
                set old [::abtrack::setup::evaluate $function $before $output]
                set new [::abtrack::setup::evaluate $function $after $output]
                if {$old != $new} {
                    lappend outputs [list $output [expr {$new ? "rise" : "fall"}]]
                }
            }
            if {[llength $outputs] == 0} {
                error "no output switches when [lindex $group 0] [expr {$rises ? "rises" : "falls"}] with [::abtrack::setup::side $state $group]"
            }
            lappend result [dict create sweep $index key s$index-[expr {$rises ? "rise" : "fall"}] \
                before $before after $after group $group rises $rises outputs $outputs]
        }
        incr index
    }
    return $result
}

# Return the drivers of a run, each a list of its circuit's name, its kind
# and its ramp slew in seconds. slews is the Liberty's grid, in ns.
proc ::abtrack::sta::drivers {mode slews} {
    variable kinds
    variable slewKind
    variable slew
    switch -- $mode {
        centre {
            return [lmap kind $kinds {list $kind $kind $slew}]
        }
        slews {
            return [lmap value $slews {
                list ${slewKind}_[format %.0f [expr {$value * 1e3}]]ps $slewKind [expr {$value * 1e-9}]
            }]
        }
        default {
            error "no run '$mode'; the bench has the runs centre and slews"
        }
    }
}

# Work out what the deck, the STA script and the measurement need for the
# cells of a netlist in one run: the DCVS cell and the inverter, their
# descriptions, the changes, the two crossings and windows of each
# transient, and the circuits
proc ::abtrack::sta::prepare {netlist {mode centre}} {
    variable root
    variable start
    variable step
    variable guard
    variable lead
    variable settle

    # Find the DCVS cell and the inverter of its library
    set found [::abtrack::compare::subcircuits $netlist]
    set dcvs {}
    foreach name [dict keys $found] {
        if {[regexp {^(.+?)__dcvs_} $name -> library]} {
            lappend dcvs $name
        }
    }
    if {[llength $dcvs] != 1} {
        error "$netlist: [llength $dcvs] DCVS cells, where the bench takes one"
    }
    set cell [lindex $dcvs 0]
    regexp {^(.+?)__} $cell -> library
    set inverter ${library}__inv_1
    if {![dict exists $found $inverter]} {
        error "$netlist: no $inverter, which drives the rails"
    }

    # Describe both cells
    set setup [::abtrack::setup::load [file join $root char $library.tcl] $root]
    foreach name [list $cell $inverter] {
        if {![dict exists $setup cells $name]} {
            error "$name is not in char/$library.tcl"
        }
    }
    set description [dict get $setup cells $cell]
    set inverterDescription [dict get $setup cells $inverter]
    if {[dict get $inverterDescription inputs] ne "A" || [dict keys [dict get $inverterDescription functions]] ne "Y"} {
        error "$inverter is not an inverter from A to Y in char/$library.tcl"
    }
    foreach group [dict get $description groups] {
        if {[llength $group] != 2} {
            error "$cell has the lone input [lindex $group 0], where the bench takes pairs only"
        }
    }
    foreach {name entry} [list $cell $description $inverter $inverterDescription] {
        foreach port [concat [dict get $entry inputs] [dict get $entry outputs] [dict get $entry supplies]] {
            if {$port ni [dict get $found $name]} {
                error "$netlist: $name has no port $port"
            }
        }
    }

    # Find the longest ramp. Each ramp takes the waveform of the signoff
    # configuration, as the characteriser's inputs do.
    set drivers [drivers $mode [dict get $setup slews]]
    set half 0
    set duration 0
    foreach driver $drivers {
        set edge [::abtrack::setup::edge [dict get $setup waveform] [lindex $driver 2]]
        set half [expr {max($half, [dict get $edge half])}]
        set duration [expr {max($duration, [dict get $edge duration])}]
    }

    # Cross at the start and one step later, and open each window just
    # before the slowest ramp starts to move
    set first [expr {max($start, $half + $lead)}]
    set interval [expr {max($step, $duration + $settle)}]
    set crossings [list $first [expr {$first + $interval}]]
    set windows {}
    foreach crossing $crossings {
        set opens [expr {$crossing - $half - $guard}]
        lappend windows [list $opens [expr {$opens + $interval}]]
    }

    set plan [dict create library $library cell $cell inverter $inverter description $description \
        ports [dict get $found $cell] inverter_ports [dict get $found $inverter] \
        driver [::abtrack::compare::driver $description] changes [changes $description] \
        waveform [dict get $setup waveform] crossings $crossings windows $windows half $half \
        stop [lindex $windows end 1]]
    dict set plan circuits [circuits $plan $drivers]
    return $plan
}

# Return the circuits of the drivers, each a list of name, kind and ramp
# slew. Each circuit is a dict of
#   kind       the kind of driver
#   slew       the ramp slew, in seconds
#   edge       the ramp edge, as ::abtrack::setup::edge gives it
#   ramps      input ports, each with the rail whose levels it follows
#   instances  name, cell and the node of each signal port
#   outputs    the output nodes of the cell under test, by output
#   rails      the node of each input rail of the cell under test
# Nodes tie_high and tie_low hold the driver's side rails.
proc ::abtrack::sta::circuits {plan drivers} {
    set description [dict get $plan description]
    set cell [dict get $plan cell]
    set inverter [dict get $plan inverter]
    set driver [dict get $plan driver]
    set result {}
    foreach entry $drivers {
        lassign $entry name kind slew
        set ramps {}
        set instances {}
        set rails {}
        foreach group [dict get $description groups] {
            lassign $group true complement
            set trueNode [node $name $true]
            set complementNode [node $name $complement]
            set tag [string tolower $true]
            switch -- $kind {
                true {
                    dict set ramps $trueNode $true
                    lappend instances [list ${name}_inv_$tag $inverter [dict create A $trueNode Y $complementNode]]
                }
                complement {
                    dict set ramps $complementNode $complement
                    lappend instances [list ${name}_inv_$tag $inverter [dict create A $complementNode Y $trueNode]]
                }
                inverted {
                    set ramp s_${name}_$tag
                    dict set ramps $ramp $complement
                    lappend instances [list ${name}_inv_$tag $inverter [dict create A $ramp Y $trueNode]] \
                        [list ${name}_inv_${tag}_n $inverter [dict create A $trueNode Y $complementNode]]
                }
                dcvs {
                    set ramp s_${name}_$tag
                    dict set ramps $ramp $true
                    dict set ramps ${ramp}_n $complement
                    lassign [dict get $driver group] dataTrue dataComplement
                    set pins [dict create $dataTrue $ramp $dataComplement ${ramp}_n \
                        [dict get $driver output] $trueNode [dict get $driver complement] $complementNode]
                    dict for {rail value} [dict get $driver side] {
                        dict set pins $rail [expr {$value ? "tie_high" : "tie_low"}]
                    }
                    lappend instances [list ${name}_driver_$tag $cell $pins]
                }
                default {
                    error "no driver of kind '$kind'"
                }
            }
            dict set rails $true $trueNode
            dict set rails $complement $complementNode
        }
        set outputs {}
        set pins $rails
        foreach output [dict get $description outputs] {
            dict set outputs $output [node $name $output]
            dict set pins $output [node $name $output]
        }
        lappend instances [list ${name}_dut $cell $pins]
        dict set result $name [dict create kind $kind slew $slew \
            edge [::abtrack::setup::edge [dict get $plan waveform] $slew] \
            ramps $ramps instances $instances outputs $outputs rails $rails]
    }
    return $result
}

# Return the SPICE lines of the circuits: the ramps, the ties, every
# instance on the one supply and the loads. Each ramp holds the parameter
# s_RAMP before the first crossing and after the second, and e_RAMP between,
# and crosses half the swing at each crossing.
proc ::abtrack::sta::spice_lines {plan} {
    variable load
    set lines [list "vtie_high tie_high 0 {vdd}" "vtie_low tie_low 0 0"]
    dict for {kind circuit} [dict get $plan circuits] {
        lappend lines "* drivers of kind $kind"
        dict for {ramp rail} [dict get $circuit ramps] {
            set points [list 0 "{s_$ramp}"]
            foreach crossing [dict get $plan crossings] {first last} [list s_$ramp e_$ramp e_$ramp s_$ramp] {
                set begin [expr {$crossing - [dict get $circuit edge half]}]
                foreach point [dict get $circuit edge points] {
                    lassign $point time share
                    lappend points [format %.9g [expr {$begin + $time}]] \
                        [format "{%s+(%s-%s)*%.9g}" $first $last $first $share]
                }
            }
            lappend lines "v$ramp $ramp 0 pwl([join $points { }])"
        }
        foreach instance [dict get $circuit instances] {
            lassign $instance name subckt pins
            set ports [expr {$subckt eq [dict get $plan inverter] ? [dict get $plan inverter_ports] : [dict get $plan ports]}]
            lappend lines [::abtrack::compare::instance x$name $subckt $ports supply $pins]
        }
        dict for {output node} [dict get $circuit outputs] {
            lappend lines "cload_$node $node 0 [format %g $load]"
        }
    }
    return $lines
}

# Return the Verilog lines of the same circuits, with the ramps and ties as
# input ports and the outputs of each cell under test as output ports
proc ::abtrack::sta::verilog_lines {plan} {
    set inputs {tie_high tie_low}
    set outputs {}
    set wires {}
    set body {}
    dict for {kind circuit} [dict get $plan circuits] {
        lappend inputs {*}[dict keys [dict get $circuit ramps]]
        lappend outputs {*}[dict values [dict get $circuit outputs]]
        foreach instance [dict get $circuit instances] {
            lassign $instance name subckt pins
            set connections {}
            dict for {pin net} $pins {
                lappend connections ".$pin\($net\)"
                lappend wires $net
            }
            lappend body "    $subckt $name ([join $connections {, }]);"
        }
    }
    set wires [lsort -unique $wires]
    set lines [list "// Circuits of benches/sta.tcl for [dict get $plan cell]" \
        "module sta_bench ([join [concat $inputs $outputs] {, }]);"]
    foreach port $inputs {
        lappend lines "    input $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    foreach net $wires {
        if {$net ni $inputs && $net ni $outputs} {
            lappend lines "    wire $net;"
        }
    }
    lappend lines {*}$body "endmodule"
    return $lines
}

# Return the STA queries of every change, one for each output edge, ramp
# that moves and path type. Each query is a dict of the change's key, kind,
# ramp, ramp edge, output, output node, output edge and path type.
proc ::abtrack::sta::queries {plan} {
    set result {}
    foreach change [dict get $plan changes] {
        set key [dict get $change key]
        dict for {kind circuit} [dict get $plan circuits] {
            dict for {ramp rail} [dict get $circuit ramps] {
                if {$rail ni [dict get $change group]} continue
                set rampEdge [expr {[dict get $change after $rail] ? "rise" : "fall"}]
                foreach entry [dict get $change outputs] {
                    lassign $entry output edge
                    foreach type {max min} {
                        lappend result [dict create key $key kind $kind ramp $ramp ramp_edge $rampEdge \
                            output $output node [dict get $circuit outputs $output] edge $edge type $type]
                    }
                }
            }
        }
    }
    return $result
}

# Return the OpenSTA script: read the Liberty and the netlist, set the
# transitions, loads and ties, and print each query's arrival, in seconds,
# as "arrival INDEX VALUE", or "none" where STA finds no path. The side
# pairs of each change are held by case analysis on their ramps.
proc ::abtrack::sta::sta_script {plan liberty verilog queries} {
    variable load
    set ramps {}
    set transitions {}
    dict for {name circuit} [dict get $plan circuits] {
        dict for {ramp rail} [dict get $circuit ramps] {
            dict set ramps $ramp $rail
        }
        lappend transitions [format "set_input_transition %.6g \[get_ports {%s}\]" \
            [expr {[dict get $circuit slew] * 1e9}] [dict keys [dict get $circuit ramps]]]
    }
    set lines [list "# STA of benches/sta.tcl for [dict get $plan cell]" \
        [list read_liberty $liberty] [list read_verilog $verilog] "link_design sta_bench" \
        {*}$transitions \
        [format "set_load %.6g \[all_outputs\]" [expr {$load * 1e12}]] \
        "set_case_analysis 1 \[get_ports tie_high\]" "set_case_analysis 0 \[get_ports tie_low\]" \
        "proc arrival {index from fromEdge to toEdge type} {" \
        "    set ends \[find_timing_paths -unconstrained -\${fromEdge}_from \[get_ports \$from\] -\${toEdge}_to \[get_ports \$to\] -path_delay \$type\]" \
        "    if {\[llength \$ends\] == 0} {" \
        "        puts \"arrival \$index none\"" \
        "    } else {" \
        "        puts \"arrival \$index \[format %.9e \[\[lindex \$ends 0\] data_arrival_time\]\]\"" \
        "    }" \
        "}"]
    set changes {}
    foreach change [dict get $plan changes] {
        dict set changes [dict get $change key] $change
    }
    set current {}
    set index 0
    foreach query $queries {
        set key [dict get $query key]
        if {$key ne $current} {
            if {$current ne ""} {
                lappend lines "unset_case_analysis \[get_ports {$held}\]"
            }
            set current $key
            set before [dict get $changes $key before]
            set group [dict get $changes $key group]
            set held {}
            dict for {ramp rail} $ramps {
                if {$rail in $group} continue
                lappend lines "set_case_analysis [dict get $before $rail] \[get_ports $ramp\]"
                lappend held $ramp
            }
        }
        lappend lines [format "arrival %d %s %s %s %s %s" $index [dict get $query ramp] \
            [dict get $query ramp_edge] [dict get $query node] [dict get $query edge] [dict get $query type]]
        incr index
    }
    return $lines
}

# Read the arrivals of an STA log, one for each of count queries, as a list
# of seconds or "none"
proc ::abtrack::sta::arrivals {path count} {
    set text [::abtrack::setup::read_text $path "no STA log"]
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^(Error|\[ERROR)} $line]} {
            error "$path: $line"
        }
        if {![string match arrival* $line]} continue
        if {![regexp {^arrival (\d+) (\S+)$} $line -> index value]} {
            error "$path: cannot read '$line'"
        }
        if {$value ne "none" && (![string is double -strict $value] || [string match -nocase *n* $value])} {
            error "$path: arrival $index is '$value', not a number"
        }
        if {[dict exists $values $index]} {
            error "$path: arrival $index is printed twice"
        }
        dict set values $index $value
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        if {![dict exists $values $index]} {
            error "$path: no arrival $index"
        }
        lappend result [dict get $values $index]
    }
    if {[dict size $values] != $count} {
        error "$path: [dict size $values] arrivals printed, not $count"
    }
    return $result
}

# Return STA's greatest and least delay of each change and output edge, as a
# dict keyed by change, kind and output: the greatest max arrival and the
# least min arrival over the ramps that move
proc ::abtrack::sta::bounds {queries values} {
    variable shortest
    set result {}
    foreach query $queries value $values {
        set id [list [dict get $query key] [dict get $query kind] [dict get $query output]]
        set type [dict get $query type]
        if {![dict exists $result $id]} {
            dict set result $id [dict create max {} min {}]
        }
        if {$value eq "none"} continue
        if {$value < $shortest} {
            error "STA gives [format %.4g [expr {$value * 1e12}]] ps from [dict get $query ramp] to [dict get $query node], under [format %g [expr {$shortest * 1e12}]] ps, where 2 ps is wider than 5%"
        }
        set old [dict get $result $id $type]
        if {$old eq "" || ($type eq "max" && $value > $old) || ($type eq "min" && $value < $old)} {
            dict set result $id $type $value
        }
    }
    dict for {id entry} $result {
        foreach type {max min} {
            if {[dict get $entry $type] eq ""} {
                lassign $id key kind output
                error "STA finds no $type path to $output of the $kind drivers in change $key"
            }
        }
    }
    return $result
}

# Raise an error unless the outputs of a circuit stand at their rails
# before the pair rises and at the end of both windows of a transient
proc ::abtrack::sta::check_levels {table plan rise fall kind vdd what} {
    variable band
    set description [dict get $plan description]
    set times [::abtrack::measure::column $table time]
    lassign [dict get $plan windows] first second
    set checks [list [dict get $rise before] [lindex $first 0] [dict get $rise after] [lindex $first 1] \
        [dict get $fall after] [lindex $second 1]]
    dict for {output node} [dict get $plan circuits $kind outputs] {
        set wave [::abtrack::measure::column $table v($node)]
        set function [dict get $description functions $output]
        foreach {state at} $checks {
            set level [expr {[::abtrack::setup::evaluate $function $state $output] ? $vdd : 0.0}]
            ::abtrack::measure::settled $times $wave $level $vdd $band $at "$what: $kind drivers: $output"
        }
    }
}

# Return the vectors of the result file
proc ::abtrack::sta::vectors {plan} {
    set names {v(tie_high)}
    dict for {kind circuit} [dict get $plan circuits] {
        foreach ramp [dict keys [dict get $circuit ramps]] {
            lappend names v($ramp)
        }
        foreach node [dict values [dict get $circuit outputs]] {
            lappend names v($node)
        }
    }
    return $names
}

# Measure the transistor delay of every output edge of every change, from
# the crossing of a ramp that moves, and judge it against STA. tables holds
# the result table of each transient by sweep. Returns a list of records,
# each a dict of key, kind, output, edge, side state, group, direction,
# delay, and STA's greatest and least delay.
proc ::abtrack::sta::judge {tables plan limits vdd} {
    set records {}
    foreach change [dict get $plan changes] {
        set sweep [dict get $change sweep]
        if {![dict exists $tables $sweep]} {
            error "no result table of transient $sweep"
        }
        set table [dict get $tables $sweep]
        set times [::abtrack::measure::column $table time]
        lassign [lindex [dict get $plan windows] [expr {[dict get $change rises] ? 0 : 1}]] from to
        set key [dict get $change key]
        dict for {kind circuit} [dict get $plan circuits] {
            set ramp {}
            dict for {candidate rail} [dict get $circuit ramps] {
                if {$rail in [dict get $change group]} {
                    set ramp $candidate
                    set rampEdge [expr {[dict get $change after $rail] ? "rise" : "fall"}]
                    break
                }
            }
            set input [::abtrack::measure::column $table v($ramp)]
            foreach entry [dict get $change outputs] {
                lassign $entry output edge
                set wave [::abtrack::measure::column $table v([dict get $circuit outputs $output])]
                set delay [::abtrack::measure::delay $times $input $wave $vdd [list $rampEdge $edge] $from $to]
                set id [list $key $kind $output]
                if {![dict exists $limits $id]} {
                    error "no STA delay for $output of the $kind drivers in change $key"
                }
                lappend records [dict create key $key kind $kind output $output edge $edge \
                    side [::abtrack::setup::side [dict get $change before] [dict get $change group]] \
                    group [dict get $change group] rises [dict get $change rises] delay $delay \
                    max [dict get $limits $id max] min [dict get $limits $id min]]
            }
        }
    }
    if {[llength $records] == 0} {
        error "no output edge to judge"
    }
    return $records
}

# Return the record of greatest late ratio and the record of least early
# ratio, each with its ratio in percent, among the records of the kinds given
proc ::abtrack::sta::extremes {records kinds} {
    set late {}
    set early {}
    foreach record $records {
        if {[dict get $record kind] ni $kinds} continue
        set lateRatio [expr {100.0 * [dict get $record delay] / [dict get $record max]}]
        set earlyRatio [expr {100.0 * [dict get $record delay] / [dict get $record min]}]
        if {$late eq "" || $lateRatio > [dict get $late ratio]} {
            set late [dict merge $record [dict create ratio $lateRatio]]
        }
        if {$early eq "" || $earlyRatio < [dict get $early ratio]} {
            set early [dict merge $record [dict create ratio $earlyRatio]]
        }
    }
    if {$late eq ""} {
        error "no record of the drivers [join $kinds {, }]"
    }
    return [list $late $early]
}

# Return the figure lines of a list of records: the extremes over every
# circuit, then those of each circuit in the order of the records
proc ::abtrack::sta::figures {cell records} {
    set name [::abtrack::compare::short $cell]
    set circuits [lsort -unique [lmap record $records {dict get $record kind}]]
    lassign [extremes $records $circuits] late early
    set lines [list [format "%s_late_pct = %.6g" $name [dict get $late ratio]] \
        [format "%s_early_pct = %.6g" $name [dict get $early ratio]]]
    set done {}
    foreach record $records {
        set circuit [dict get $record kind]
        if {$circuit in $done} continue
        lappend done $circuit
        lassign [extremes $records [list $circuit]] late early
        lappend lines [format "%s_late_%s_pct = %.6g" $name $circuit [dict get $late ratio]] \
            [format "%s_early_%s_pct = %.6g" $name $circuit [dict get $early ratio]]
    }
    return $lines
}

# Describe a record, for the log
proc ::abtrack::sta::describe {what record} {
    lassign [dict get $record group] true
    return [format "%s: %s drivers, %s %s, %s %s with %s: %.1f ps, STA %.1f to %.1f ps, %.1f%%" \
        $what [dict get $record kind] $true [expr {[dict get $record rises] ? "rising" : "falling"}] \
        [dict get $record output] [dict get $record edge] [dict get $record side] \
        [expr {[dict get $record delay] * 1e12}] [expr {[dict get $record min] * 1e12}] \
        [expr {[dict get $record max] * 1e12}] [dict get $record ratio]]
}

# Return the ramps of every circuit, with the rail that each follows
proc ::abtrack::sta::ramps {plan} {
    set result {}
    dict for {kind circuit} [dict get $plan circuits] {
        set result [dict merge $result [dict get $circuit ramps]]
    }
    return $result
}

# Return the result file of a transient
proc ::abtrack::sta::data_file {sweep} {
    return "s$sweep.txt"
}

# Write the deck of the circuits: one transient for each sweep, from the
# operating point of its state, with the models loaded once
proc ::abtrack::sta::write_deck {path header netlist plan} {
    variable sample
    variable options
    set ramps [ramps $plan]
    set lines [list "* [dict get $plan cell] on driven rails, written by benches/sta.tcl" \
        ".include \"$header\"" ".include \"$netlist\"" $options "vsupply supply 0 {vdd}"]
    lappend lines ".param [join [lmap ramp [dict keys $ramps] {format "s_%s=0 e_%s=0" $ramp $ramp}] { }]"
    lappend lines {*}[spice_lines $plan]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "save [join [vectors $plan] { }]"
    foreach change [dict get $plan changes] {
        if {![dict get $change rises]} continue
        dict for {ramp rail} $ramps {
            set before [dict get $change before $rail]
            set after [dict get $change after $rail]
            lappend lines "alterparam s_$ramp=[expr {$before ? {vdd} : 0}]" \
                "alterparam e_$ramp=[expr {$after ? {vdd} : 0}]"
        }
        lappend lines "reset" [format "tran %g %.6g 0 %g" $sample [dict get $plan stop] $sample] \
            "wrdata [data_file [dict get $change sweep]] [join [vectors $plan] { }]" "destroy all"
    }
    lappend lines "quit" ".endc" ".end"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Write a file from a list of lines
proc ::abtrack::sta::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Run OpenSTA on a script in a folder, with its log beside it
proc ::abtrack::sta::run_sta {folder script log} {
    if {[auto_execok sta] eq ""} {
        error "no sta program on PATH; OpenSTA times the circuits"
    }
    set previous [pwd]
    cd $folder
    try {
        set failed [catch {exec sta -no_init -no_splash -exit $script >& $log} message options]
    } finally {
        cd $previous
    }
    if {$failed} {
        error "sta failed: $message; see [file join $folder $log]"
    }
}

# Read the result tables of a folder's transients, and the supply. Returns
# a dict of vdd and the table of each sweep.
proc ::abtrack::sta::tables {folder plan} {
    set tables {}
    set vdd {}
    foreach change [dict get $plan changes] {
        if {![dict get $change rises]} continue
        set path [file join $folder [data_file [dict get $change sweep]]]
        set table [::abtrack::measure::read_table $path [vectors $plan]]
        set times [::abtrack::measure::column $table time]
        if {[lindex $times end] < [dict get $plan stop] * (1.0 - 1e-5)} {
            error "$path: the waveform ends at [format %.7g [lindex $times end]] s, before the stop at [format %.7g [dict get $plan stop]] s"
        }
        set level [lindex [::abtrack::measure::column $table v(tie_high)] 0]
        if {!($level > 0)} {
            error "$path: the supply is [format %.4g $level] V"
        }
        if {$vdd eq ""} {
            set vdd $level
        }
        dict set tables [dict get $change sweep] $table
    }
    return [dict create vdd $vdd tables $tables]
}

# Run the bench on the cells of a netlist at the corner of a header, with
# the Liberty of that corner, in a folder. Returns the cell and the records
# of every output edge.
proc ::abtrack::sta::run {netlist header liberty folder {mode centre}} {
    set plan [prepare $netlist $mode]
    foreach {path what} [list $header header $liberty Liberty] {
        if {![file isfile $path]} {
            error "$path: no such $what"
        }
    }
    puts "sta: [dict get $plan cell], [llength [dict get $plan changes]] changes, drivers [join [dict keys [dict get $plan circuits]] {, }]"
    puts "sta: Liberty $liberty"
    flush stdout

    file mkdir $folder
    set names {sta.sp sta.log bench.v timing.tcl timing.log}
    foreach change [dict get $plan changes] {
        lappend names [data_file [dict get $change sweep]]
    }
    foreach name [lsort -unique $names] {
        file delete [file join $folder $name]
    }

    # Time the circuits with OpenSTA
    set queries [queries $plan]
    write_lines [file join $folder bench.v] [verilog_lines $plan]
    write_lines [file join $folder timing.tcl] \
        [sta_script $plan [file normalize $liberty] bench.v $queries]
    set started [clock milliseconds]
    run_sta $folder timing.tcl timing.log
    set limits [bounds $queries [arrivals [file join $folder timing.log] [llength $queries]]]
    puts "sta: OpenSTA answered [llength $queries] queries in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    flush stdout

    # Simulate them with ngspice
    write_deck [file join $folder sta.sp] [file normalize $header] [file normalize $netlist] $plan
    set started [clock milliseconds]
    ::abtrack::margin::simulate $folder sta.sp sta.log
    ::abtrack::analyse::check_log [file join $folder sta.log]
    puts "sta: ngspice ran in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    flush stdout

    # Check the levels and measure
    set read [tables $folder $plan]
    set vdd [dict get $read vdd]
    set changes [dict get $plan changes]
    foreach {rise fall} $changes {
        set table [dict get $read tables [dict get $rise sweep]]
        foreach kind [dict keys [dict get $plan circuits]] {
            check_levels $table $plan $rise $fall $kind $vdd \
                [file join $folder [data_file [dict get $rise sweep]]]
        }
    }
    return [dict create cell [dict get $plan cell] records [judge [dict get $read tables] $plan $limits $vdd]]
}

proc ::abtrack::sta::main {arguments} {
    variable root
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/sta.tcl ?centre|slews?"
    }
    set mode [expr {[llength $arguments] ? [lindex $arguments 0] : "centre"}]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set where [lmap name {SIGNOFF_VDD SIGNOFF_TEMP} {
        expr {[info exists ::env($name)] ? $::env($name) : "?"}
    }]
    puts "sta: $mode run at $corner, [lindex $where 0] V, [lindex $where 1] C"

    # Take the shipped Liberty of the corner
    set plan [prepare $::env(SIGNOFF_NETLIST) $mode]
    set library [dict get $plan library]
    set liberty [file join $root lib $library lib ${library}__$corner.lib]
    set result [run $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER) $liberty $::env(SIGNOFF_DIR) $mode]
    lassign [extremes [dict get $result records] [dict keys [dict get $plan circuits]]] late early
    puts [describe "sta: latest" $late]
    puts [describe "sta: earliest" $early]
    puts [join [figures [dict get $result cell] [dict get $result records]] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::abtrack::sta::main $::argv} message]} {
        puts stderr "sta: $message"
        exit 1
    }
}
