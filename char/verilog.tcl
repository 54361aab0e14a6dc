# Verilog writer

namespace eval ::abtrack::verilog {
    namespace export write
}

# Write a cell's functional model, with specify delays taken from the
# Liberty tables at the setup's stated point. An arc with a when becomes a
# state-dependent path under the same condition.
proc ::abtrack::verilog::write {path setup cell result} {
    set description [dict get $setup cells $cell]
    set corner [dict get $setup verilog_corner]
    lassign [dict get $setup verilog_point] slewIndex loadIndex
    set slew [lindex [dict get $setup slews] $slewIndex-1]
    set load [lindex [dict get $setup loads] $loadIndex-1]
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set ports [concat $inputs $outputs]

    set lines [list "// $cell functional model" "// Written by char/characterise.tcl; do not edit."]
    if {[llength [dict get $description arcs]] > 0} {
        lappend lines "// The specify delays are the $corner Liberty's cell_rise and cell_fall" \
            "// at input slew $slew ns and load $load pF."
    }
    lappend lines "`timescale 1ns / 1ps" "`celldefine" "module $cell ([join $ports {, }]);"
    foreach input $inputs {
        lappend lines "    input $input;"
    }
    foreach output $outputs {
        lappend lines "    output $output;"
    }
    foreach output $outputs {
        set function [string map {"!" "~"} [dict get $description functions $output]]
        lappend lines "    assign $output = $function;"
    }

    # Delays of each arc at the stated point
    set arcs [dict get $description arcs]
    if {[llength $arcs] > 0} {
        lappend lines "    specify"
        set index 0
        foreach arc $arcs {
            lassign $arc output rail when
            set tables [dict get $result arcs $index]
            set rise [lindex [dict get $tables cell_rise] $slewIndex-1 $loadIndex-1]
            set fall [lindex [dict get $tables cell_fall] $slewIndex-1 $loadIndex-1]
            set condition [expr {$when eq "" ? "" : "if ([string map {! ~} $when]) "}]
            lappend lines [format "        %s(%s => %s) = (%.4f, %.4f);" $condition $rail $output $rise $fall]
            incr index
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
