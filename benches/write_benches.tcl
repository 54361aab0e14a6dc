# abtrack_hd bench writer

# Writes benches/flip.sp and benches/resolve.sp for every DCVS cell of the
# characterisation setup, the cells whose inputs come in pairs.
#   tclsh benches/write_benches.tcl SETUP CDL_FOLDER OUTPUT_FOLDER

set here [file dirname [file normalize [info script]]]
source [file join $here .. char setup.tcl]
source [file join $here bench.tcl]

# Read the port order of a cell from its CDL
proc ports {path cell} {
    set text [::abtrack::setup::read_text $path "no such CDL"]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$path: no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Return the short tag of a cell, its name without the library and the
# logic family
proc tag {cell} {
    regsub {^[^_]+_[^_]+__(dcvs_)?} $cell {} short
    return $short
}

# Write one deck whose figures come from a script of print lines
proc write_deck {path title setup cells cdl figures} {
    set lines [list "* $title" \
        "* Written by benches/write_benches.tcl from char/abtrack_hd.tcl; do not edit." \
        "vvdd vdd 0 {vdd}"]
    set probes {v(vdd)}
    set measures {}
    set longest 0
    foreach cell $cells {
        set description [dict get $setup cells $cell]
        set tag [tag $cell]
        set ports [ports [file join $cdl $cell.cdl] $cell]
        lappend lines {*}[::abtrack::bench::stimulus $description $cell $cell $tag $ports]
        lappend probes {*}[::abtrack::bench::probes $description $tag]
        lappend measures {*}[::abtrack::bench::measure $description $tag]
        set longest [expr {max($longest, [llength [::abtrack::bench::tour [llength [dict get $description states]]]])}]
    }
    lassign [::abtrack::bench::timing $longest] crossings ends
    set stop [expr {[lindex $ends end] + $::abtrack::bench::ramp}]
    set sample $::abtrack::bench::sample

    # Run the transient with a sample step that the ao21 tour survives.
    # A 10 ps limit lost the time step on the change from 111 to 000.
    lappend lines ".control" \
        [format "tran %g %.6g 0 %g" $sample $stop $sample] \
        "linearize [join $probes { }]" {*}$measures
    foreach cell $cells {
        set tag [tag $cell]
        set short [regsub {^[^_]+_[^_]+__} $cell {}]
        foreach {figure expression} $figures {
            set name "${short}_$figure"
            lappend lines "let $name = [string map [list TAG $tag] $expression]" "print $name"
        }
    }
    lappend lines ".endc" ".end"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "write_benches: wrote $path"
}

proc main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: write_benches.tcl SETUP CDL_FOLDER OUTPUT_FOLDER"
    }
    lassign $arguments setupPath cdl output
    set setup [::abtrack::setup::load $setupPath [pwd]]
    set cells {}
    dict for {cell description} [dict get $setup cells] {
        if {[llength [dict get $description pairs]] > 0} {
            lappend cells $cell
        }
    }
    write_deck [file join $output flip.sp] "abtrack_hd flip bench" $setup $cells $cdl {
        swing_pct swing_TAG
    }
    write_deck [file join $output resolve.sp] "abtrack_hd resolve bench" $setup $cells $cdl {
        correct correct_TAG
        settle_ns {settle_TAG * 1e9}
    }
}

if {[catch {main $argv} message]} {
    puts stderr "write_benches: $message"
    exit 1
}
