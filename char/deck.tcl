# Characterisation deck writer

namespace eval ::abtrack::deck {
    namespace export models window write
}

# Return the model include lines of a corner, as the kit's combined
# sky130.lib.spice has them, with the corner's resistor and capacitor sets
proc ::abtrack::deck::models {kit corner} {
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set rescap [dict create nom typical high high low low]
    foreach {key value} [list process $process res $res cap $cap] {
        if {$key ne "process" && ![dict exists $rescap $value]} {
            error "corner [dict get $corner name]: $key '$value' is not nom, high or low"
        }
    }
    set base [file join $kit libs.tech combined]
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res.spice \
        continuous/parameters_cap_$cap.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        "rescap/res_[dict get $rescap $res]__cap_[dict get $rescap $cap].spice" \
        "rescap/res_[dict get $rescap $res]__cap_[dict get $rescap $cap]__lin.spice"]
    set lines {}
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file $files {
        set path [file join $base $file]
        if {![file isfile $path]} {
            error "corner [dict get $corner name]: no model file $path"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# Return the time, in seconds, allowed for one edge to settle: twice the
# whole input edge, a fixed nanosecond, and 80 ns for each pF of load. The
# measurement checks that the outputs did settle, so a window that is too
# short fails rather than giving a short delay.
proc ::abtrack::deck::window {ramp load} {
    return [expr {2.0 * $ramp + 1e-9 + 80e-9 * $load / 1e-12}]
}

# Return the duration, in seconds, of a whole input edge of the setup's
# waveform at a 20% to 80% slew given in ns
proc ::abtrack::deck::ramp {setup slew} {
    return [dict get [::abtrack::setup::edge [dict get $setup waveform] [expr {$slew * 1e-9}]] duration]
}

# Return the PWL points of one input edge that starts at the parameter
# start and moves from the level first to the level last, with times in
# units of the parameter slw, the 20% to 80% slew in seconds
proc ::abtrack::deck::edge_points {setup start first last} {
    set points {}
    foreach point [dict get [::abtrack::setup::edge [dict get $setup waveform] 1.0] points] {
        lassign $point time share
        lappend points [format "{%s+%.9g*slw}" $start $time] \
            [format "{%s+(%s-%s)*%.9g}" $first $last $first $share]
    }
    return $points
}

# Return the data file of one transient
proc ::abtrack::deck::data_file {sweep slew load} {
    return "s${sweep}_${slew}_${load}.txt"
}

# Return the vectors that each transient saves, in order
proc ::abtrack::deck::vectors {description} {
    set names {}
    foreach input [dict get $description inputs] {
        lappend names "v([string tolower $input])"
    }
    foreach output [dict get $description outputs] {
        lappend names "v([string tolower $output])"
    }
    foreach input [dict get $description inputs] {
        lappend names "i(v[string tolower $input])"
    }
    lappend names i(vvpwr) i(vvpb)
    return $names
}

# Write the deck of one cell at one corner. The deck loads the models once,
# sweeps every transient and grid point with alterparam and reset, and then
# takes the operating point of every legal state for leakage.
proc ::abtrack::deck::write {path setup cell corner netlist ports kit} {
    set description [dict get $setup cells $cell]
    set vdd [dict get $corner vdd]
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set supplies [dict get $description supplies]

    # Title and models
    set lines [list "* $cell at [dict get $corner name], written by char/characterise.tcl"]
    lappend lines {*}[models $kit $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=$vdd"

    # Parameters of the first transient
    set params [list "slw=1e-11" "load=1e-15" "ton=2e-11" "toff=1e-9"]
    foreach input $inputs {
        lappend params "s_[string tolower $input]=0" "e_[string tolower $input]=0"
    }
    lappend lines ".param [join $params { }]"

    # Cell, supplies, inputs and loads
    lappend lines ".include $netlist"
    set nodes [lmap port $ports {string tolower $port}]
    lappend lines "xdut [join $nodes { }] $cell"
    foreach supply $supplies {
        set node [string tolower $supply]
        if {$supply in {VPWR VPB}} {
            lappend lines "v$node $node 0 {vdd}"
        } else {
            lappend lines "v$node $node 0 0"
        }
    }
    foreach supply {VPWR VPB} {
        if {$supply ni $supplies} {
            lappend lines "v[string tolower $supply] [string tolower $supply] 0 {vdd}"
        }
    }
    foreach input $inputs {
        set node [string tolower $input]
        set points [list 0 "{s_$node}" \
            {*}[edge_points $setup ton s_$node e_$node] {*}[edge_points $setup toff e_$node s_$node]]
        lappend lines "v$node $node 0 pwl([join $points { }])"
    }
    foreach output $outputs {
        set node [string tolower $output]
        lappend lines "cload_$node $node 0 {load}"
    }
    lappend lines ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 trtol=0.15 chgtol=1e-16"

    # Transients
    set vectors [vectors $description]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "save [join $vectors { }]"
    set slews [dict get $setup slews]
    set loads [dict get $setup loads]
    set sweepIndex 0
    foreach sweep [dict get $description sweeps] {
        set state [dict get $sweep state]
        set group [dict get $sweep group]
        set levels {}
        foreach input $inputs {
            set start [expr {[dict get $state $input] ? $vdd : 0}]
            set end $start
            if {$input in $group} {
                set end [expr {$vdd - $start}]
            }
            lappend levels "s_[string tolower $input]=$start" "e_[string tolower $input]=$end"
        }
        set slewIndex 0
        foreach slew $slews {
            incr slewIndex
            set ramp [ramp $setup $slew]
            set loadIndex 0
            foreach load $loads {
                incr loadIndex
                set farads [expr {$load * 1e-12}]
                set window [window $ramp $farads]
                set ton 2e-11
                set toff [expr {$ton + $window}]
                set stop [expr {$toff + $window}]
                set step [expr {1e-11 + $ramp / 10.0}]
                foreach assignment [list "slw=[format %.6g [expr {$slew * 1e-9}]]" "load=$farads" "ton=$ton" "toff=$toff" {*}$levels] {
                    lappend lines "alterparam $assignment"
                }
                lappend lines "reset"
                lappend lines [format "tran %.6g %.6g 0 %.6g" [expr {$stop / 1000.0}] $stop $step]
                lappend lines "wrdata [data_file $sweepIndex $slewIndex $loadIndex] [join $vectors { }]"
                lappend lines "destroy all"
            }
        }
        incr sweepIndex
    }

    # Leakage of every legal state, with the least gmin, which reset restores
    set stateIndex 0
    foreach state [dict get $description states] {
        foreach input $inputs {
            set level [expr {[dict get $state $input] ? $vdd : 0}]
            lappend lines "alterparam s_[string tolower $input]=$level" "alterparam e_[string tolower $input]=$level"
        }
        lappend lines "reset" "option gmin=1e-15" "op"
        set terms {}
        foreach input $inputs {
            set level [expr {[dict get $state $input] ? $vdd : 0}]
            lappend terms "- $level * i(v[string tolower $input])"
        }
        foreach supply {VPWR VPB} {
            lappend terms "- $vdd * i(v[string tolower $supply])"
        }
        lappend lines "let leakage_$stateIndex = [join $terms { }]" "print leakage_$stateIndex" "destroy all"
        incr stateIndex
    }
    lappend lines "quit" ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
