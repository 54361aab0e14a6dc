# DCVS and kit cell comparison bench

# A command bench that signoff runs once for each corner:
#   tclsh benches/compare.tcl
# $SIGNOFF_NETLIST holds one DCVS cell of the library and its nearest
# sky130_fd_sc_hd cell, both extracted from their layouts. The bench writes
# one deck in $SIGNOFF_DIR that includes $SIGNOFF_HEADER and runs three
# circuits side by side in one transient:
#   ideal   the DCVS cell, each input pair two straight ramps that cross at
#           half the supply
#   kit     the kit cell, each input a straight ramp
#   driven  the DCVS cell, each input pair driven by an extracted copy of
#           the same cell wired as a buffer, on a supply of its own
# Each input slews in 0.2 ns from 20% to 80% of the supply, so a full swing
# takes 0.2 / 0.6 ns, as in the characteriser and the kit's Liberty, and each
# output carries 10 fF. The inputs walk through the legal states so that
# every change of one input (a pair for the DCVS cell) comes once after
# every change that can come before it.
#
# It prints, for the DCVS cell CELL and the kit cell KIT, names without the
# library prefix:
#   CELL_delay_ps, KIT_delay_ps   the worst 50% delay over every arc, edge and
#                                 side state; CELL_delay_X_ps for each output
#   CELL_energy_fj, KIT_energy_fj  supply energy per event with ideal inputs
#   CELL_driven_energy_fj          the same with the driven inputs, less the
#                                 drivers' own supply energy
#   CELL_cap_RAIL_ff, KIT_cap_INPUT_ff   input capacitance of each rail
# An event is a change of one input, or input pair, that switches the
# outputs. Its energy is what the cell's supply delivers from just before
# the input moves until just before the next change, less the leakage of
# the state after the change times the window, and each figure is the mean
# over the events of the walk. The leakage is the supply power at the
# operating point of that state with gmin at 1e-15, as in the Liberty. The
# supply of a DCVS cell still draws a decaying tail of about 20 nA at the
# end of a window, far above its leakage, and that tail counts as the
# event's. The energy includes the C V^2 that the supply gives the load
# of a rising output, which the Liberty's internal energy leaves out. The bench exits non-zero when ngspice fails, a result file is
# missing or garbled, or an output is off its rail at the end of a window.

namespace eval ::abtrack::compare {
    namespace export subcircuits walk changes driver slowest short mean prepare analyse run figures describe

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Nearest kit cell of each DCVS cell, with its function and arcs written
    # in the setup's form. The kit inputs are the true rails of the DCVS
    # pairs, in the same order.
    variable partners {
        abtrack_hd__dcvs_xor2_1 {
            kit sky130_fd_sc_hd__xor2_1
            description {
                supplies {VGND VNB VPB VPWR}
                inputs {A B}
                pairs {}
                functions {X {(A & !B) | (!A & B)}}
                arcs {
                    {X A !B}
                    {X A B}
                    {X B !A}
                    {X B A}
                }
            }
        }
        abtrack_hd__dcvs_ao21_1 {
            kit sky130_fd_sc_hd__a21o_1
            description {
                supplies {VGND VNB VPB VPWR}
                inputs {A1 A2 B1}
                pairs {}
                functions {X {(A1 & A2) | B1}}
                arcs {
                    {X A1 {A2 & !B1}}
                    {X A2 {A1 & !B1}}
                    {X B1 {!A1 | !A2}}
                }
            }
        }
    }

    # Input slew from 20% to 80% of the supply, and load on each output
    variable slew 0.2e-9
    variable load 10e-15

    # First crossing, step between changes, time step limit and the time
    # before an input starts to move at which each window starts, in seconds.
    # A 5 ps limit moved no figure of dcvs_xor2_1 by more than 0.01% and
    # took 1.7 times as long.
    variable start 1e-9
    variable step 3e-9
    variable sample 20e-12
    variable guard 50e-12

    # Share of the supply within which an output counts as settled
    variable band 0.02

    # Solver options of the characteriser's decks, so that delays and
    # energies compare with the Liberty like for like
    variable options ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.15 chgtol=1e-16"
}
foreach part {char/measure.tcl benches/margin.tcl} {
    source [file join $::abtrack::compare::root $part]
}

# Read the subcircuits of a netlist as a dict of name and ports, with
# continuation lines joined
proc ::abtrack::compare::subcircuits {path} {
    set text [::abtrack::setup::read_text $path "no such netlist"]
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] ne ".subckt"} continue
        if {[llength $words] < 2} {
            error "$path: a .subckt line without a name"
        }
        if {[dict exists $found [lindex $words 1]]} {
            error "$path: subcircuit [lindex $words 1] is defined twice"
        }
        dict set found [lindex $words 1] [lrange $words 2 end]
    }
    if {[dict size $found] == 0} {
        error "$path: no subcircuit"
    }
    return $found
}

# Return the groups whose values differ between two legal states
proc ::abtrack::compare::moved {groups before after} {
    set result {}
    foreach group $groups {
        set true [lindex $group 0]
        if {[dict get $before $true] != [dict get $after $true]} {
            lappend result $group
        }
    }
    return $result
}

# Return a walk through the legal states, as state indices, in which every
# change of one group comes once after every change that can come before
# it. Stack nodes that float keep the charge of an earlier state, so an
# event's delay and energy depend on the change before it. Each change has
# as many changes that can follow it as can come before it, so Hierholzer's
# algorithm finds a closed walk through the pairs; its first change only
# sets the history of the second and comes again at the end. Taking the
# least free change first makes the walk the same on every run.
proc ::abtrack::compare::walk {description} {
    set states [dict get $description states]
    set groups [dict get $description groups]
    set count [llength $states]
    if {$count < 2} {
        error "a walk needs two legal states or more, not $count"
    }

    # List the changes and those that can follow each
    set edges {}
    for {set vertex 0} {$vertex < $count} {incr vertex} {
        for {set other 0} {$other < $count} {incr other} {
            if {[llength [moved $groups [lindex $states $vertex] [lindex $states $other]]] == 1} {
                lappend edges [list $vertex $other]
            }
        }
    }
    for {set edge 0} {$edge < [llength $edges]} {incr edge} {
        set free($edge) [lsearch -all -index 0 -exact $edges [lindex $edges $edge 1]]
    }

    set stack {0}
    set result {}
    while {[llength $stack] > 0} {
        set edge [lindex $stack end]
        if {[llength $free($edge)] > 0} {
            set free($edge) [lassign $free($edge) next]
            lappend stack $next
        } else {
            lappend result $edge
            set stack [lrange $stack 0 end-1]
        }
    }
    set result [lreverse $result]
    set walk [list [lindex $edges [lindex $result 0] 0]]
    foreach edge $result {
        lappend walk [lindex $edges $edge 1]
    }
    return $walk
}

# Return the changes of a walk, each a dict of the states before and after,
# the group that moves, whether its true rail rises, and the outputs that
# switch, each with its arc, its rail and the edges of rail and output.
# The arcs come from the setup's sweeps, which hold the side state with
# the group low. Each output is timed from the rail that moves its way, and
# the opposite arcs, which time the same event, are left out.
proc ::abtrack::compare::changes {description walk} {
    set states [dict get $description states]
    set arcs [dict get $description arcs]
    set result {}
    foreach from [lrange $walk 0 end-1] to [lrange $walk 1 end] {
        set before [lindex $states $from]
        set after [lindex $states $to]
        set groups [moved [dict get $description groups] $before $after]
        if {[llength $groups] != 1} {
            error "the walk moves [llength $groups] groups from state $from to state $to"
        }
        set group [lindex $groups 0]
        set true [lindex $group 0]
        set rises [dict get $after $true]
        set low [expr {$rises ? $before : $after}]

        set outputs {}
        foreach sweep [dict get $description sweeps] {
            if {[dict get $sweep group] ne $group || [dict get $sweep state] ne $low} continue
            foreach entry [dict get $sweep outputs] {
                lassign $entry output arc risesFirst
                if {$arc in [dict get $description opposite]} continue
                set rail [lindex $arcs $arc 1]
                lappend outputs [dict create output $output arc $arc rail $rail \
                    edge [expr {$risesFirst == $rises ? "rise" : "fall"}] \
                    rail_edge [expr {($rail eq $true) == $rises ? "rise" : "fall"}]]
            }
        }
        lappend result [dict create from $from to $to before $before after $after \
            group $group rises $rises outputs $outputs]
    }
    return $result
}

# Return how a copy of a DCVS cell buffers one input pair: the first sweep
# in which the first output rises with the true rail gives the data group
# and the side rails to hold
proc ::abtrack::compare::driver {description} {
    set first [lindex [dict get $description outputs] 0]
    foreach sweep [dict get $description sweeps] {
        foreach entry [dict get $sweep outputs] {
            lassign $entry output arc risesFirst
            if {$output ne $first || !$risesFirst || $arc in [dict get $description opposite]} continue
            set group [dict get $sweep group]
            set side {}
            dict for {rail value} [dict get $sweep state] {
                if {$rail ni $group} {
                    dict set side $rail $value
                }
            }
            return [dict create group $group side $side output $first \
                complement [lindex [dict get $description outputs] 1]]
        }
    }
    error "no side state makes [lindex [dict get $description outputs] 0] follow an input pair"
}

# Return the slowest of a list of delay records, each a dict with a delay
proc ::abtrack::compare::slowest {records} {
    if {[llength $records] == 0} {
        error "no delay to pick the slowest of"
    }
    set picked [::abtrack::measure::worst [lmap record $records {dict get $record delay}]]
    return [lindex $records [lindex $picked 1]]
}

# Return the supply energy over a window, less the leakage power times the
# window. currents are supply currents with ngspice's sign.
proc ::abtrack::compare::event_energy {times currents vdd from to leakage} {
    return [::abtrack::measure::energy $times $currents $vdd $from $to $leakage 0]
}

# Return the short name of a cell, without its library prefix
proc ::abtrack::compare::short {cell} {
    return [regsub {^.*?__} $cell {}]
}

# Return the mean of a list of numbers
proc ::abtrack::compare::mean {values} {
    if {[llength $values] == 0} {
        error "no values to average"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

# Work out everything the deck and the measurement need for the cells of a
# netlist: the DCVS cell and its partner, their descriptions, the walk and
# its changes, the driver and the windows. A walk of state indices may be
# given in place of the walk through every change, and is then measured
# from its first change.
proc ::abtrack::compare::prepare {netlist {walk {}}} {
    variable root
    variable partners
    variable start
    variable step
    variable slew
    variable guard

    set found [subcircuits $netlist]
    set cells [lmap name [dict keys $found] {expr {[dict exists $partners $name] ? $name : [continue]}}]
    if {[llength $cells] != 1} {
        error "$netlist: [llength $cells] DCVS cells with a kit partner ([join [dict keys $partners] {, }]), where the bench takes one"
    }
    set cell [lindex $cells 0]
    set kit [dict get $partners $cell kit]
    if {![dict exists $found $kit]} {
        error "$netlist: no $kit, the kit cell to compare $cell with"
    }

    # Describe both cells
    if {![regexp {^(.+?)__} $cell -> library]} {
        error "$netlist: $cell has no library prefix"
    }
    set setup [::abtrack::setup::load [file join $root char $library.tcl] $root]
    if {![dict exists $setup cells $cell] || [llength [dict get $setup cells $cell pairs]] == 0} {
        error "$cell is no DCVS cell of char/$library.tcl"
    }
    set description [dict get $setup cells $cell]
    set kitDescription [::abtrack::setup::check_cell benches/compare.tcl $kit \
        [dict get $partners $cell description]]
    foreach {name entry} [list $cell $description $kit $kitDescription] {
        foreach port [concat [dict get $entry inputs] [dict get $entry outputs] [dict get $entry supplies]] {
            if {$port ni [dict get $found $name]} {
                error "$netlist: $name has no port $port"
            }
        }
    }

    # Check that the kit inputs are the true rails and compute the same
    set trues [lmap group [dict get $description groups] {lindex $group 0}]
    if {$trues ne [dict get $kitDescription inputs]} {
        error "$kit has inputs [join [dict get $kitDescription inputs] { }], not the true rails [join $trues { }] of $cell"
    }
    set output [lindex [dict get $description outputs] 0]
    set kitOutput [lindex [dict get $kitDescription outputs] 0]
    foreach state [dict get $description states] kitState [dict get $kitDescription states] {
        if {[::abtrack::setup::evaluate [dict get $description functions $output] $state $cell]
                != [::abtrack::setup::evaluate [dict get $kitDescription functions $kitOutput] $kitState $kit]} {
            error "$kit differs from $cell at [::abtrack::setup::side $kitState {}]"
        }
    }

    # Walk both cells through the same states
    set given [expr {[llength $walk] > 0}]
    if {!$given} {
        set walk [walk $description]
    }
    foreach vertex $walk {
        if {![string is integer -strict $vertex] || $vertex < 0 || $vertex >= [llength [dict get $description states]]} {
            error "'$vertex' in the walk is no state of $cell"
        }
    }
    set changes [changes $description $walk]
    set kitChanges [changes $kitDescription $walk]
    set preamble [expr {$given ? 0 : 1}]

    # Open each window just before the inputs start to move
    set ramp [expr {$slew / 0.6}]
    set windows {}
    set crossings {}
    for {set index 0} {$index < [llength $changes]} {incr index} {
        set crossing [expr {$start + $index * $step}]
        set opens [expr {$crossing - $ramp / 2.0 - $guard}]
        lappend crossings $crossing
        lappend windows [list $opens [expr {$opens + $step}]]
    }

    return [dict create cell $cell kit $kit description $description kit_description $kitDescription \
        ports [dict get $found $cell] kit_ports [dict get $found $kit] walk $walk changes $changes \
        kit_changes $kitChanges driver [driver $description] crossings $crossings windows $windows \
        preamble $preamble ramp $ramp stop [lindex $windows end 1]]
}

# Return an instance line, with the supplies on a node and every other port
# on the node that a dict gives it
proc ::abtrack::compare::instance {name subckt ports supply nodes} {
    set words [list $name]
    foreach port $ports {
        switch -- $port {
            VPWR - VPB { lappend words $supply }
            VGND - VNB { lappend words 0 }
            default {
                if {![dict exists $nodes $port]} {
                    error "instance $name has no node for port $port"
                }
                lappend words [dict get $nodes $port]
            }
        }
    }
    lappend words $subckt
    return [join $words " "]
}

# Return the PWL line of a rail along the walk
proc ::abtrack::compare::rail_source {name node rail plan} {
    set states [dict get $plan description states]
    set levels [lmap vertex [dict get $plan walk] {dict get [lindex $states $vertex] $rail}]
    set crossings [list 0 {*}[dict get $plan crossings]]
    return [::abtrack::bench::source $name $node $levels $crossings [dict get $plan ramp]]
}

# Return the voltages of a circuit's inputs and outputs, and with sources
# the currents of its input sources, named with the circuit's prefix
proc ::abtrack::compare::vector_names {prefix description sources} {
    set names {}
    foreach input [dict get $description inputs] {
        lappend names "v(${prefix}_[string tolower $input])"
    }
    foreach output [dict get $description outputs] {
        lappend names "v(${prefix}_[string tolower $output])"
    }
    if {$sources} {
        foreach input [dict get $description inputs] {
            lappend names "i(v${prefix}_[string tolower $input])"
        }
    }
    return $names
}

# Return the vectors that each result file holds, by instance
proc ::abtrack::compare::vectors {plan} {
    set description [dict get $plan description]
    set kitDescription [dict get $plan kit_description]
    set ideal [list v(supply_ideal) {*}[vector_names ideal $description 1] i(vsupply_ideal)]
    set kit [list {*}[vector_names kit $kitDescription 1] i(vsupply_kit)]
    set driven [list {*}[vector_names driven $description 0] i(vsupply_driven) i(vsupply_driver)]
    return [dict create ideal $ideal kit $kit driven $driven]
}

# Return the lines of one cell whose inputs are ramp sources: the sources,
# the loads and the instance x PREFIX on supply_PREFIX, every node named
# with the prefix
proc ::abtrack::compare::ramped {prefix subckt description ports plan} {
    variable load
    set lines {}
    set nodes {}
    foreach input [dict get $description inputs] {
        set node ${prefix}_[string tolower $input]
        lappend lines [rail_source v$node $node $input $plan]
        dict set nodes $input $node
    }
    foreach output [dict get $description outputs] {
        set node ${prefix}_[string tolower $output]
        dict set nodes $output $node
        lappend lines "cload_$node $node 0 [format %g $load]"
    }
    lappend lines [instance x$prefix $subckt $ports supply_$prefix $nodes]
    return $lines
}

# Write the deck: the header, the netlist and the three circuits
proc ::abtrack::compare::write_deck {path header netlist plan} {
    variable load
    variable sample
    variable options
    set cell [dict get $plan cell]
    set kit [dict get $plan kit]
    set description [dict get $plan description]
    set kitDescription [dict get $plan kit_description]

    set lines [list "* $cell beside $kit, written by benches/compare.tcl" \
        ".include \"$header\"" ".include \"$netlist\"" $options]
    foreach supply {ideal kit driven driver} {
        lappend lines "vsupply_$supply supply_$supply 0 {vdd}"
    }
    lappend lines "vhold hold 0 {vdd}"

    # Add the DCVS cell on ideal rails, and the kit cell on the true rails' ramps
    lappend lines "* $cell, ideal input pairs" \
        {*}[ramped ideal $cell $description [dict get $plan ports] $plan]
    lappend lines "* $kit" \
        {*}[ramped kit $kit $kitDescription [dict get $plan kit_ports] $plan]

    # Add the driven DCVS cell, each pair from a buffered copy of the cell
    lappend lines "* $cell, each input pair driven by a copy of $cell"
    set driver [dict get $plan driver]
    lassign [dict get $driver group] dataTrue dataComplement
    set nodes {}
    foreach group [dict get $description groups] {
        lassign $group true complement
        set tag [string tolower $true]
        set driverNodes {}
        dict for {rail value} [dict get $driver side] {
            dict set driverNodes $rail [expr {$value ? "hold" : "0"}]
        }
        set source driver_$tag
        lappend lines [rail_source v$source $source $true $plan]
        lappend lines [rail_source v${source}_n ${source}_n $complement $plan]
        dict set driverNodes $dataTrue $source
        dict set driverNodes $dataComplement ${source}_n
        dict set driverNodes [dict get $driver output] driven_$tag
        dict set driverNodes [dict get $driver complement] driven_[string tolower $complement]
        lappend lines [instance xdriver_$tag $cell [dict get $plan ports] supply_driver $driverNodes]
        dict set nodes $true driven_$tag
        dict set nodes $complement driven_[string tolower $complement]
    }
    foreach output [dict get $description outputs] {
        dict set nodes $output driven_[string tolower $output]
        lappend lines "cload_driven_[string tolower $output] driven_[string tolower $output] 0 [format %g $load]"
    }
    lappend lines [instance xdriven $cell [dict get $plan ports] supply_driven $nodes]

    # Run the transient and write one result file per circuit
    set vectors [vectors $plan]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "save [join [concat {*}[dict values $vectors]] { }]" \
        [format "tran %g %.6g 0 %g" $sample [dict get $plan stop] $sample]
    dict for {name list} $vectors {
        lappend lines "wrdata $name.txt [join $list { }]"
    }

    # Take the leakage of every legal state at its operating point, with
    # the least gmin, as the characteriser does
    lappend lines "let high = v(supply_ideal)\[0\]" {set high = "$&high"} "option gmin=1e-15"
    set index 0
    foreach state [dict get $description states] {
        dict for {rail value} $state {
            set level [expr {$value ? {$high} : 0}]
            set tag [string tolower $rail]
            lappend lines "alter @videal_$tag\[dc\] = $level"
            if {$rail in [dict get $kitDescription inputs]} {
                lappend lines "alter @vkit_$tag\[dc\] = $level"
            }
        }
        foreach group [dict get $description groups] {
            lassign $group true complement
            set tag [string tolower $true]
            foreach rail $group source [list vdriver_$tag vdriver_${tag}_n] {
                lappend lines "alter @$source\[dc\] = [expr {[dict get $state $rail] ? {$high} : 0}]"
            }
        }
        lappend lines "op"
        foreach supply {ideal kit driven driver} {
            lappend lines "let leakage_${supply}_$index = i(vsupply_$supply)" "print leakage_${supply}_$index"
        }
        incr index
    }
    lappend lines "quit" ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read the leakage current of each supply in each legal state from an
# ngspice log, as a dict of supply and one current per state
proc ::abtrack::compare::leakages {path count} {
    set text [::abtrack::analyse::check_log $path]
    set result {}
    foreach supply {ideal kit driven driver} {
        set currents {}
        for {set index 0} {$index < $count} {incr index} {
            set lines [regexp -all -inline -line "^leakage_${supply}_$index\\s*=\\s*(\\S+)\\s*\$" $text]
            if {[llength $lines] != 2} {
                error "$path: leakage_${supply}_$index is printed [expr {[llength $lines] / 2}] times, not once"
            }
            set value [lindex $lines 1]
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$path: leakage_${supply}_$index is '$value', not a finite number"
            }
            lappend currents $value
        }
        dict set result $supply $currents
    }
    return $result
}

# Raise an error unless the outputs of a circuit stand at their rails
# before the first change and at the end of every window
proc ::abtrack::compare::check_levels {table description plan prefix vdd what} {
    variable band
    set times [::abtrack::measure::column $table time]
    set states [dict get $description states]
    set walk [dict get $plan walk]
    set checks [list [lindex $walk 0] [lindex [dict get $plan windows] 0 0]]
    foreach vertex [lrange $walk 1 end] window [dict get $plan windows] {
        lappend checks $vertex [lindex $window 1]
    }
    foreach output [dict get $description outputs] {
        set wave [::abtrack::measure::column $table "v(${prefix}_[string tolower $output])"]
        set function [dict get $description functions $output]
        foreach {vertex at} $checks {
            set level [expr {[::abtrack::setup::evaluate $function [lindex $states $vertex] $output] ? $vdd : 0.0}]
            ::abtrack::measure::settled $times $wave $level $vdd $band $at "$what: $output"
        }
    }
}

# Measure one circuit on ideal inputs: the delay of every output that
# switches, the energy of every event and the charge of every rail that
# moves in an event. Returns a dict of delays, events and the capacitance
# of each rail that moves.
proc ::abtrack::compare::measure_ideal {table description changes plan prefix vdd leakage} {
    set times [::abtrack::measure::column $table time]
    set supply [::abtrack::measure::column $table i(vsupply_$prefix)]
    set delays {}
    set events {}
    set charges {}
    set index 0
    foreach change $changes window [dict get $plan windows] {
        incr index
        if {$index <= [dict get $plan preamble] || [llength [dict get $change outputs]] == 0} continue
        lassign $window from to

        # Time every output that switches
        foreach entry [dict get $change outputs] {
            set rail [dict get $entry rail]
            set output [dict get $entry output]
            set input [::abtrack::measure::column $table "v(${prefix}_[string tolower $rail])"]
            set wave [::abtrack::measure::column $table "v(${prefix}_[string tolower $output])"]
            set delay [::abtrack::measure::delay $times $input $wave $vdd \
                [list [dict get $entry rail_edge] [dict get $entry edge]] $from $to]
            lappend delays [dict merge $entry [dict create change $index delay $delay \
                state [dict get $change before] \
                side [::abtrack::setup::side [dict get $change before] [dict get $change group]]]]
        }

        # Add up energy and charge
        lappend events [dict create change $index group [dict get $change group] \
            before [dict get $change before] after [dict get $change after] \
            energy [event_energy $times [list $supply] $vdd $from $to \
                [expr {-$vdd * [lindex $leakage [dict get $change to]]}]]]
        foreach rail [dict get $change group] {
            set current [::abtrack::measure::column $table "i(v${prefix}_[string tolower $rail])"]
            set rises [expr {[dict get $change after $rail] == 1}]
            set charge [::abtrack::measure::charge $times $current $vdd $from $to]
            dict lappend charges $rail [expr {$rises ? $charge : -$charge}]
        }
    }
    set capacitance {}
    foreach rail [dict get $description inputs] {
        if {[dict exists $charges $rail]} {
            dict set capacitance $rail [mean [dict get $charges $rail]]
        }
    }
    return [dict create delays $delays events $events capacitance $capacitance]
}

# Measure the driven circuit: the energy of every event from the driven
# cell's supply, as the energy of both supplies less the drivers' own
proc ::abtrack::compare::measure_driven {table changes plan vdd leakage} {
    set times [::abtrack::measure::column $table time]
    set driven [::abtrack::measure::column $table i(vsupply_driven)]
    set drivers [::abtrack::measure::column $table i(vsupply_driver)]
    set events {}
    set index 0
    foreach change $changes window [dict get $plan windows] {
        incr index
        if {$index <= [dict get $plan preamble] || [llength [dict get $change outputs]] == 0} continue
        lassign $window from to
        set state [dict get $change to]
        set drivenLeakage [expr {-$vdd * [lindex [dict get $leakage driven] $state]}]
        set driverLeakage [expr {-$vdd * [lindex [dict get $leakage driver] $state]}]
        set both [event_energy $times [list $driven $drivers] $vdd $from $to \
            [expr {$drivenLeakage + $driverLeakage}]]
        set own [event_energy $times [list $drivers] $vdd $from $to $driverLeakage]
        lappend events [dict create change $index group [dict get $change group] \
            before [dict get $change before] after [dict get $change after] \
            energy [expr {$both - $own}] driver $own]
    }
    return [dict create events $events]
}

# Read the log and the result files of a run in a folder and measure all
# three circuits. Returns a dict of cell, kit, vdd, the leakage currents
# and the measurements of each circuit.
proc ::abtrack::compare::analyse {folder plan} {
    set cell [dict get $plan cell]
    set kit [dict get $plan kit]
    set vectors [vectors $plan]
    set tables {}
    dict for {name list} $vectors {
        set table [::abtrack::measure::read_table [file join $folder $name.txt] $list]
        set times [::abtrack::measure::column $table time]
        if {[lindex $times end] < [dict get $plan stop] * (1.0 - 1e-5)} {
            error "[file join $folder $name.txt]: the waveform ends at [format %.7g [lindex $times end]] s, before the stop at [format %.7g [dict get $plan stop]] s"
        }
        dict set tables $name $table
    }

    # Read the supply from its node
    set vdd [lindex [::abtrack::measure::column [dict get $tables ideal] v(supply_ideal)] 0]
    if {!($vdd > 0)} {
        error "[file join $folder ideal.txt]: the supply is [format %.4g $vdd] V"
    }

    set description [dict get $plan description]
    set kitDescription [dict get $plan kit_description]
    set leakage [leakages [file join $folder compare.log] [llength [dict get $description states]]]
    check_levels [dict get $tables ideal] $description $plan ideal $vdd "$cell on ideal rails"
    check_levels [dict get $tables kit] $kitDescription $plan kit $vdd $kit
    check_levels [dict get $tables driven] $description $plan driven $vdd "$cell driven"
    return [dict create cell $cell kit $kit vdd $vdd leakage $leakage \
        ideal [measure_ideal [dict get $tables ideal] $description [dict get $plan changes] $plan ideal $vdd \
            [dict get $leakage ideal]] \
        kit_ideal [measure_ideal [dict get $tables kit] $kitDescription [dict get $plan kit_changes] $plan kit $vdd \
            [dict get $leakage kit]] \
        driven [measure_driven [dict get $tables driven] [dict get $plan changes] $plan $vdd $leakage]]
}

# Run the comparison of the cells in a netlist at the corner of a header,
# in a folder, along the walk through every change or the one given.
# Returns the result of analyse.
proc ::abtrack::compare::run {netlist header folder {walk {}}} {
    set plan [prepare $netlist $walk]
    if {![file isfile $header]} {
        error "$header: no such header"
    }
    set measured [lrange [dict get $plan changes] [dict get $plan preamble] end]
    set events [llength [lsearch -all -not [lmap change $measured {llength [dict get $change outputs]}] 0]]
    set driver [dict get $plan driver]
    puts "compare: [dict get $plan cell] beside [dict get $plan kit], [llength $measured] changes measured, $events of which switch the outputs"
    puts "compare: each driver passes [lindex [dict get $driver group] 0] with [::abtrack::setup::side [dict get $driver side] {}]"
    flush stdout

    file mkdir $folder
    foreach name {ideal kit driven} {
        file delete [file join $folder $name.txt]
    }
    write_deck [file join $folder compare.sp] [file normalize $header] [file normalize $netlist] $plan
    set started [clock milliseconds]
    ::abtrack::margin::simulate $folder compare.sp compare.log
    puts "compare: ngspice ran in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    flush stdout
    return [analyse $folder $plan]
}

# Return the figure lines of a result, in ps, fJ and fF
proc ::abtrack::compare::figures {result} {
    set cell [short [dict get $result cell]]
    set kit [short [dict get $result kit]]
    set lines {}
    foreach {name measured} [list $cell [dict get $result ideal] $kit [dict get $result kit_ideal]] {
        set delays [dict get $measured delays]
        lappend lines [format "%s_delay_ps = %.6g" $name [expr {[dict get [slowest $delays] delay] * 1e12}]]
        if {$name eq $cell} {
            foreach output [lsort -unique [lmap record $delays {dict get $record output}]] {
                set picked [slowest [lmap record $delays {
                    expr {[dict get $record output] eq $output ? $record : [continue]}
                }]]
                lappend lines [format "%s_delay_%s_ps = %.6g" $name [string tolower $output] [expr {[dict get $picked delay] * 1e12}]]
            }
        }
        lappend lines [format "%s_energy_fj = %.6g" $name \
            [expr {[mean [lmap event [dict get $measured events] {dict get $event energy}]] * 1e15}]]
        if {$name eq $cell} {
            lappend lines [format "%s_driven_energy_fj = %.6g" $name \
                [expr {[mean [lmap event [dict get $result driven events] {dict get $event energy}]] * 1e15}]]
        }
        dict for {rail value} [dict get $measured capacitance] {
            lappend lines [format "%s_cap_%s_ff = %.6g" $name [string tolower $rail] [expr {$value * 1e15}]]
        }
    }
    return $lines
}

# Describe the slowest arc of a circuit, for the log
proc ::abtrack::compare::describe {name measured} {
    set record [slowest [dict get $measured delays]]
    return [format "%s slowest: %s %s from %s, %s, %.1f ps" $name [dict get $record output] \
        [dict get $record edge] [dict get $record rail] [dict get $record side] \
        [expr {[dict get $record delay] * 1e12}]]
}

proc ::abtrack::compare::main {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set where [lmap name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        expr {[info exists ::env($name)] ? $::env($name) : "?"}
    }]
    puts "compare: at [lindex $where 0], [lindex $where 1] V, [lindex $where 2] C"
    set result [run $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_DIR)]
    puts "compare: [describe [short [dict get $result cell]] [dict get $result ideal]]"
    puts "compare: [describe [short [dict get $result kit]] [dict get $result kit_ideal]]"
    puts [join [figures $result] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::abtrack::compare::main} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
