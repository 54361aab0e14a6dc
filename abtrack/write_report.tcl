# Retarget report writer

namespace eval ::abtrack::report {
    namespace export text write
}

# Return the report of one cell as text. source is the reader's cell dict
# with its devices named after the schematic, mapped the mapper's devices in
# the same order, and origin the source layout's path in the project.
proc ::abtrack::report::text {source mapped origin target} {
    set cell [dict get $source name]
    lassign [dict get $source box] x1 y1 x2 y2
    lassign [dict get $source scale] numerator denominator
    set unit [expr {0.01 * $numerator / $denominator}]
    set width [expr {($x2 - $x1) * $unit}]
    set height [expr {($y2 - $y1) * $unit}]
    set named [dict get $source named]
    if {[llength $named] != [llength $mapped]} {
        error "$cell: [llength $named] devices in and [llength $mapped] out"
    }
    set fingers 0
    foreach device $named {
        incr fingers [dict get $device fingers]
    }

    # Write the heading and the source cell
    set lines [list "Retarget report of $target" \
        "Written by abtrack/write_report.tcl from $origin and its schematic netlist." "" \
        "Source cell" \
        [format "  %-10s %s" name $cell] \
        [format "  %-10s %.2f um by %.2f um" size $width $height] \
        [format "  %-10s %.4f um2" area [expr {$width * $height}]] \
        [format "  %-10s %s" ports [join [dict get $source ports] { }]] \
        "" "Devices" \
        "  [llength $named] devices in, merged from $fingers drawn fingers, and [llength $mapped] devices out" ""]

    # Write one row for each device
    set row "  %-6s %-28s %7s %6s %3s   %-30s %7s %6s %3s %7s"
    lappend lines [format $row device "source model" W L nf "target model" W L nf finger]
    foreach device $named target $mapped {
        if {[dict get $device name] ne [dict get $target name]} {
            error "$cell: device [dict get $device name] in and [dict get $target name] out"
        }
        lappend lines [format $row [dict get $device name] [dict get $device model] \
            [format %.3f [dict get $device w]] [format %.3f [dict get $device l]] [dict get $device fingers] \
            [dict get $target model] [format %.3f [dict get $target w]] [format %.3f [dict get $target l]] \
            [dict get $target fingers] [format %.3f [dict get $target finger]]]
    }
    set stretched [lmap target $mapped {
        if {[dict get $target stretched]} {dict get $target name} else continue
    }]
    lappend lines "" "  W and L in um, nf the finger count and finger the width of each target finger."
    if {[llength $stretched] > 0} {
        lappend lines "  Lengthened to hold the 0.42 um floor: [join $stretched {, }]."
    }

    # Write each strip's Euler order
    lappend lines "" "Diffusion strips of the source, left to right, as node, gate, node"
    set counts {nfet 0 pfet 0}
    foreach strip [dict get $source strips] {
        set kind [dict get $strip kind]
        dict incr counts $kind
        lappend lines [format "  %s %d: %s" $kind [dict get $counts $kind] [join [dict get $strip order] { }]]
    }
    if {[llength [dict get $source strips]] == 0} {
        lappend lines "  none, the cell has no device"
    }

    # Name what the later steps write
    lappend lines "" "Target layout" \
        "  Not written yet. The placer, router and compactor that place these fingers and give" \
        "  the strips after retargeting and the target area are steps 5 and 6 of the plan." ""
    return [join $lines \n]
}

# Write the report to a temporary file beside the target and move it in
# place, so that a failure keeps an earlier report
proc ::abtrack::report::write {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
}
