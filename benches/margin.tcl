# DCVS keeper margin bench

# A command bench that signoff runs once for each corner and condition:
#   tclsh benches/margin.tcl
# It reads the cell from $SIGNOFF_NETLIST, finds its keeper pair and writes
# one deck in $SIGNOFF_DIR that includes $SIGNOFF_HEADER and holds a copy of
# the cell for each keeper factor, with every keeper finger's w, ad, as, pd and ps
# multiplied by the factor. Every copy runs the tour of the flip bench in one
# ngspice process. It prints CELL_keeper_margin, the largest factor at which
# that copy and every copy of a smaller factor still flip on every change,
# and CELL_swing_at_F, the least signed swing of each copy.

namespace eval ::abtrack::margin {
    namespace export subcircuit keepers scale pick swings run figures

    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Keeper factors, in any order
    variable factors {1 1.25 1.5 2 2.5 3}

    # Least signed swing, in percent, that a copy must hold at the end of
    # every step: the bound of the flip rows
    variable bound 95

    # Instance parameters that follow the keeper width
    variable scaled {w ad as pd ps}

    variable supply VPWR
}
foreach part {char/setup.tcl char/analyse.tcl benches/bench.tcl} {
    source [file join $::abtrack::margin::root $part]
}

# Read the one subcircuit of a netlist as a dict of name, ports and body
# lines, with continuation lines joined
proc ::abtrack::margin::subcircuit {path} {
    set text [::abtrack::setup::read_text $path "no such netlist"]

    # Join continuations
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$inside} {
                error "$path: subcircuit [dict get $current name] has no .ends before the next .subckt"
            }
            if {[llength $words] < 2} {
                error "$path: a .subckt line without a name"
            }
            set current [dict create name [lindex $words 1] ports [lrange $words 2 end] lines {}]
            set inside 1
        } elseif {$keyword eq ".ends"} {
            if {!$inside} {
                error "$path: .ends without a .subckt"
            }
            lappend found $current
            set inside 0
        } elseif {$inside && [llength $words] > 0 && ![string match {[*]*} $keyword]} {
            dict lappend current lines [join $words " "]
        }
    }
    if {$inside} {
        error "$path: subcircuit [dict get $current name] has no .ends"
    }
    if {[llength $found] == 0} {
        error "$path: no subcircuit"
    }
    if {[llength $found] > 1} {
        error "$path: [llength $found] subcircuits, where the bench takes one cell"
    }
    return [lindex $found 0]
}

# Return a device line as a dict of name, nodes, model and params, or an
# empty dict for a line that is no device
proc ::abtrack::margin::device {line} {
    if {![regexp -nocase {^[xm]} $line]} {
        return {}
    }
    set plain {}
    set params {}
    foreach word [split $line] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            lappend params [string tolower $key] $value
        } elseif {[llength $params] > 0} {
            error "'$line' has a word after its parameters"
        } else {
            lappend plain $word
        }
    }
    return [dict create name [lindex $plain 0] nodes [lrange $plain 1 end-1] \
        model [lindex $plain end] params $params]
}

# Return the names of the keepers of a subcircuit: the pfets with one side
# on the supply whose gates are each on the other keeper's drain. A keeper
# drawn as fingers gives every finger.
proc ::abtrack::margin::keepers {subcircuit} {
    variable supply
    set cell [dict get $subcircuit name]

    # Collect pfets fed from the supply, by drain and gate
    set rail [string tolower $supply]
    set fed [dict create]
    foreach line [dict get $subcircuit lines] {
        set found [device $line]
        if {[dict size $found] == 0 || ![string match -nocase *pfet* [dict get $found model]]} {
            continue
        }
        if {[llength [dict get $found nodes]] != 4} {
            error "$cell: '$line' is a pfet without four nodes"
        }
        lassign [string tolower [dict get $found nodes]] drain gate source
        if {$source eq $rail && $drain ne $rail} {
            dict lappend fed [list $drain $gate] [dict get $found name]
        } elseif {$drain eq $rail && $source ne $rail} {
            dict lappend fed [list $source $gate] [dict get $found name]
        }
    }

    # Pair the node pairs that cross, in the order the netlist lists them
    set pairs {}
    set paired {}
    foreach key [dict keys $fed] {
        lassign $key drain gate
        set mirror [list $gate $drain]
        if {$drain ne $gate && $key ni $paired && [dict exists $fed $mirror]} {
            lappend pairs [list {*}[dict get $fed $key] {*}[dict get $fed $mirror]]
            lappend paired $key $mirror
        }
    }
    if {[llength $pairs] == 0} {
        error "$cell: no keeper pair, two pfets on $supply each gated by the other's drain"
    }
    if {[llength $pairs] > 1} {
        error "$cell: [llength $pairs] keeper pairs ([join [lmap pair $pairs {join $pair " and "}] {, }]), where the bench needs exactly one"
    }
    return [lindex $pairs 0]
}

# Return the tag of a factor, which names its copy and its nodes
proc ::abtrack::margin::tag {factor} {
    return keeper_[string map {. p} $factor]
}

# Return the lines of a renamed copy of a subcircuit with the keepers'
# scaled parameters multiplied by a factor
proc ::abtrack::margin::scale {subcircuit keepers factor name} {
    variable scaled
    set cell [dict get $subcircuit name]
    if {![string is double -strict $factor] || !($factor > 0) || $factor == Inf} {
        error "keeper factor '$factor' is not a number above zero"
    }

    set lines [list ".subckt $name [join [dict get $subcircuit ports] { }]"]
    set done {}
    foreach line [dict get $subcircuit lines] {
        set found [device $line]
        if {[dict size $found] == 0 || [dict get $found name] ni $keepers} {
            lappend lines $line
            continue
        }
        set keeper [dict get $found name]
        set seen {}
        set words {}
        foreach word [split $line] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value] && [string tolower $key] in $scaled} {
                set key [string tolower $key]
                if {$key in $seen} {
                    error "$cell: keeper $keeper gives $key twice"
                }
                if {![string is double -strict $value]} {
                    error "$cell: keeper $keeper has $key=$value, which is not a number"
                }
                lappend seen $key
                set word $key=[format %.6g [expr {$value * $factor}]]
            }
            lappend words $word
        }
        foreach key $scaled {
            if {$key ni $seen} {
                error "$cell: keeper $keeper has no $key"
            }
        }
        lappend lines [join $words " "]
        lappend done $keeper
    }
    foreach keeper $keepers {
        if {$keeper ni $done} {
            error "$cell: no device $keeper"
        }
    }
    lappend lines ".ends $name"
    return $lines
}

# Return the margin from a list of {factor passed} pairs: the largest factor
# that passed with every smaller factor, or 0 when the smallest failed
proc ::abtrack::margin::pick {results} {
    if {[llength $results] == 0} {
        error "no keeper factor to pick from"
    }
    set margin 0
    foreach result [lsort -real -index 0 $results] {
        lassign $result factor passed
        if {![string is boolean -strict $passed]} {
            error "keeper factor $factor has no pass or fail, but '$passed'"
        }
        if {!$passed} {
            break
        }
        set margin $factor
    }
    return $margin
}

# Read the least swing of each copy from an ngspice log, as a dict of tag
# and percent. A log that shows an error or an unfinished run fails, and so
# does a copy whose swing is missing or not a finite number.
proc ::abtrack::margin::swings {path tags} {
    set text [::abtrack::analyse::check_log $path]
    set result {}
    foreach tag $tags {
        set lines [regexp -all -inline -line "^swing_$tag\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $lines] == 0} {
            error "$path: no swing_$tag"
        }
        if {[llength $lines] > 2} {
            error "$path: swing_$tag printed more than once"
        }
        set value [lindex $lines 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path: swing_$tag is '$value', not a finite number"
        }
        dict set result $tag $value
    }
    return $result
}

# Write the deck: the header, one copy of the cell for each factor, and the
# tour of the flip bench on every copy
proc ::abtrack::margin::write_deck {path header subcircuit keepers factors description} {
    set cell [dict get $subcircuit name]
    set lines [list "* $cell keeper margin, written by benches/margin.tcl" \
        ".include \"$header\""]
    set probes {v(vdd)}
    set measures {}
    set prints {}
    foreach factor $factors {
        set tag [tag $factor]
        lappend lines {*}[scale $subcircuit $keepers $factor ${cell}_$tag]
        lappend probes {*}[::abtrack::bench::probes $description $tag]
        lappend measures {*}[::abtrack::bench::measure $description $tag]
        lappend prints "print swing_$tag"
    }
    lappend lines "vvdd vdd 0 {vdd}"
    foreach factor $factors {
        set tag [tag $factor]
        lappend lines {*}[::abtrack::bench::stimulus $description $cell ${cell}_$tag $tag \
            [dict get $subcircuit ports]]
    }

    # Run the transient with the sample step of the flip bench.
    # A 10 ps limit lost the time step on the ao21 change from 111 to 000.
    set walk [::abtrack::bench::tour [llength [dict get $description states]]]
    lassign [::abtrack::bench::timing [llength $walk]] crossings ends
    set stop [expr {[lindex $ends end] + $::abtrack::bench::ramp}]
    set sample $::abtrack::bench::sample
    lappend lines ".control" \
        [format "tran %g %.6g 0 %g" $sample $stop $sample] \
        "linearize [join $probes { }]" {*}$measures {*}$prints "quit" ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Run ngspice on a deck in its folder and wait. ngspice reads its start-up
# file from SPICE_USERINIT_DIR where that is set, as signoff sets it, and
# otherwise from the folder, where it is written here.
proc ::abtrack::margin::simulate {folder deck log} {
    if {![info exists ::env(SPICE_USERINIT_DIR)] || $::env(SPICE_USERINIT_DIR) eq ""} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel [join {"set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"} \n]
        close $channel
    }
    set previous [pwd]
    cd $folder
    try {
        set failed [catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck >& $log} message options]
    } finally {
        cd $previous
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { error "ngspice exited with status [lindex $code 2]; see [file join $folder $log]" }
            CHILDKILLED { error "ngspice was killed by [lindex $code 2]; see [file join $folder $log]" }
            default { error "ngspice did not run: $message" }
        }
    }
}

# Run the margin of the cell in a netlist at the corner of a header, in a
# folder, over the factors of the namespace. Returns a dict of cell,
# keepers, swings by factor and margin.
proc ::abtrack::margin::run {netlist header folder} {
    variable root
    variable factors
    variable bound

    set subcircuit [subcircuit $netlist]
    set cell [dict get $subcircuit name]
    if {![file isfile $header]} {
        error "$header: no such header"
    }

    # Find the cell's description
    if {![regexp {^(.+?)__} $cell -> library]} {
        error "$netlist: $cell has no library prefix"
    }
    set setup [::abtrack::setup::load [file join $root char $library.tcl] $root]
    if {![dict exists $setup cells $cell]
            || [llength [dict get $setup cells $cell pairs]] == 0} {
        error "$cell is no DCVS cell of char/$library.tcl"
    }
    set description [dict get $setup cells $cell]
    foreach port [concat [dict get $description inputs] [dict get $description outputs]] {
        if {$port ni [dict get $subcircuit ports]} {
            error "$netlist: $cell has no port $port"
        }
    }

    # Check the factors and write each in one form, which names its copy
    set chosen {}
    foreach factor $factors {
        if {![string is double -strict $factor] || !($factor > 0) || $factor == Inf} {
            error "keeper factor '$factor' is not a number above zero"
        }
        set written [format %.6g $factor]
        if {![regexp {^[0-9]+(\.[0-9]+)?$} $written]} {
            error "keeper factor '$factor' is too small or too large to name a copy"
        }
        if {$written in $chosen} {
            error "keeper factor $factor is listed twice"
        }
        lappend chosen $written
    }
    set tags [lmap factor $chosen {tag $factor}]

    set keepers [keepers $subcircuit]
    puts "margin: $cell, keepers [join $keepers { and }], factors [join $chosen {, }]"
    flush stdout

    # Write and run the deck
    file mkdir $folder
    write_deck [file join $folder margin.sp] [file normalize $header] $subcircuit $keepers $chosen $description
    set started [clock milliseconds]
    simulate $folder margin.sp margin.log
    puts "margin: ngspice ran [llength $chosen] copies in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    flush stdout

    # Judge each copy
    set read [swings [file join $folder margin.log] $tags]
    set results {}
    set swings {}
    foreach factor $chosen tag $tags {
        set swing [dict get $read $tag]
        lappend results [list $factor [expr {$swing >= $bound}]]
        dict set swings $factor $swing
    }
    return [dict create cell $cell keepers $keepers swings $swings margin [pick $results]]
}

# Return the figure lines of a result, named after the cell without its
# library. A factor's point becomes p in a name, as in swing_at_1p25.
proc ::abtrack::margin::figures {result} {
    set short [regsub {^[^_]+_[^_]+__} [dict get $result cell] {}]
    set lines [list "${short}_keeper_margin = [dict get $result margin]"]
    dict for {factor swing} [dict get $result swings] {
        lappend lines "${short}_swing_at_[string map {. p} $factor] = $swing"
    }
    return $lines
}

proc ::abtrack::margin::main {} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set where [lmap name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
        expr {[info exists ::env($name)] ? $::env($name) : "?"}
    }]
    puts "margin: at [lindex $where 0], [lindex $where 1] V, [lindex $where 2] C"
    set result [run $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_DIR)]
    puts [join [figures $result] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::abtrack::margin::main} message]} {
        puts stderr "margin: $message"
        exit 1
    }
}
