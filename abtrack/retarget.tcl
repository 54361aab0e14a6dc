# Retarget run of one cell

# scripts/retarget_cell.sh runs this file in Magic, in the cell's own work
# folder, with these variables set.
#   RETARGET_CELL      the source cell, abtrack_hd__NAME
#   RETARGET_ROOT      the project folder
#   RETARGET_OUT       the folder of the target views, with xschem/ and
#                      reports/ under it
# It reads cells/CELL.mag and lib/abtrack_hd/cdl/CELL.cdl, checks the layout
# against the schematic netlist, maps every device with templates/hv.tcl,
# and writes the target schematic and the retarget report.

namespace eval ::abtrack::retarget {
    variable here [file dirname [file normalize [info script]]]
}
foreach part {abtrack.tcl template.tcl reader.tcl mapper.tcl write_schematic.tcl write_report.tcl} {
    source [file join $::abtrack::retarget::here $part]
}

proc ::abtrack::retarget::run {cell root out} {
    if {![string match abtrack_hd__* $cell]} {
        error "$cell is no abtrack_hd cell"
    }
    set name [string range $cell [string length abtrack_hd__] end]
    set target abtrack_hv__$name
    set template [::abtrack::template::load [file join $root templates hv.tcl]]

    # Read and check the source
    puts "retarget: reading $cell"
    set source [::abtrack::reader::read_cell [file join $root cells $cell.mag] [pwd]]
    set schematic [::abtrack::reader::parse_cdl [file join $root lib abtrack_hd cdl $cell.cdl] $cell]
    dict set source named [::abtrack::reader::check $cell $source $schematic]
    puts "retarget: $cell matches its schematic, [llength [dict get $source named]] devices from [llength [dict get $source devices]] fingers"

    # Map the devices
    set mapped [::abtrack::mapper::map_devices [dict get $source named] $template]

    # Write the target schematic and the report
    set schematicPath [file join $out xschem $target.sch]
    ::abtrack::schematic::write [file join $root cells $cell.sch] $schematicPath $template
    puts "retarget: wrote $schematicPath"
    set reportPath [file join $out reports $target.txt]
    ::abtrack::report::write $reportPath \
        [::abtrack::report::text $source $mapped cells/$cell.mag $target]
    puts "retarget: wrote $reportPath"
}

if {[catch {
    foreach variable {RETARGET_CELL RETARGET_ROOT RETARGET_OUT} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set; scripts/retarget_cell.sh runs this file"
        }
    }
    ::abtrack::retarget::run $::env(RETARGET_CELL) $::env(RETARGET_ROOT) $::env(RETARGET_OUT)
} message]} {
    puts stderr "retarget error: $message"
    exit 2
}
exit 0
