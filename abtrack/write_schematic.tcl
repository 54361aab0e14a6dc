# Target schematic writer

namespace eval ::abtrack::schematic {
    namespace export write

    variable here [file dirname [file normalize [info script]]]

    # Symbols that give no device line
    variable connections {
        devices/ipin.sym devices/opin.sym devices/iopin.sym devices/lab_pin.sym
        devices/lab_wire.sym devices/noconn.sym devices/title.sym
    }

    # Kind of each source device symbol
    variable symbols {
        sky130_fd_pr/nfet_01v8.sym     nfet
        sky130_fd_pr/pfet_01v8_hvt.sym pfet
        sky130_fd_pr/pfet_01v8.sym     pfet
    }

    # Device attributes that the writer understands
    variable attributes {name W L nf mult model spiceprefix}

    # Model prefix of the kit's primitive devices
    variable prefix sky130_fd_pr__
}
source [file join $::abtrack::schematic::here mapper.tcl]

# Write the target schematic of one cell
# The writer maps each device once, at its total width, and never sees fingers.
proc ::abtrack::schematic::write {source target template} {
    variable prefix

    # Name both cells
    lassign [CellName $source] sourceLibrary cell
    lassign [CellName $target] targetLibrary targetCell
    if {$targetCell ne $cell} {
        Fail NAME "$target: the target cell ${targetLibrary}__$targetCell is not ${targetLibrary}__$cell of $source"
    }
    set sourceName ${sourceLibrary}__$cell
    set targetName ${targetLibrary}__$cell

    # Match the source cell's name as a whole word
    set pattern "(^|\[^A-Za-z0-9_\])${sourceName}(?!\[A-Za-z0-9_\])"

    # Read the source
    if {![file isfile $source]} {
        Fail READ "$source: no such schematic"
    }
    if {[catch {open $source rb} channel]} {
        Fail READ "$source: cannot read the schematic: $channel"
    }
    set text [read $channel]
    close $channel
    if {![regexp {^v \{xschem version=} $text]} {
        Fail READ "$source: not an xschem schematic"
    }

    # Rewrite each record
    set output {}
    foreach {line record} [Records $source $text] {
        switch -glob -- $record {
            "C *" {
                set record [Instance "$source:$line" $record $template]
            }
            "T *" {
                regsub -all $pattern $record "\\1$targetName" record
            }
        }
        append output $record \n
    }
    if {![string match *\n $text]} {
        set output [string range $output 0 end-1]
    }

    WriteText $target $output
    return $target
}

# Split a cell's file name into library and cell
proc ::abtrack::schematic::CellName {path} {
    set name [file rootname [file tail $path]]
    if {[file extension $path] ne ".sch"
            || ![regexp {^([A-Za-z0-9]+(?:_[A-Za-z0-9]+)*)__([A-Za-z0-9_]+)$} $name -> library cell]} {
        Fail NAME "$path: the file is not named LIBRARY__CELL.sch"
    }
    return [list $library $cell]
}

# Split the text into records
# A record runs over several lines while a brace stays open, as a device's
# attributes do. Return each record with the number of its first line.
proc ::abtrack::schematic::Records {path text} {
    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set result {}
    set record {}
    set first 0
    set number 0
    foreach line $lines {
        incr number
        if {$record eq "" && $first == 0} {
            set first $number
            set record $line
        } else {
            append record \n $line
        }
        if {[info complete $record\n]} {
            lappend result $first $record
            set record {}
            set first 0
        }
    }
    if {$first != 0} {
        Fail READ "$path:$first: the record that starts here never closes its braces"
    }
    return $result
}

# Return a device instance mapped to the target, or any other instance unchanged
proc ::abtrack::schematic::Instance {where record template} {
    variable connections
    variable symbols
    variable attributes
    variable prefix

    # Read the instance's fields
    if {[catch {llength $record} count] || $count != 7} {
        Fail READ "$where: cannot read the instance record"
    }
    lassign $record - symbol x y rotation flip text
    if {$symbol in $connections} {
        return $record
    }
    if {![dict exists $symbols $symbol]} {
        Fail SYMBOL "$where: symbol $symbol is no device that the writer knows; it knows [join [dict keys $symbols] {, }]"
    }

    # Check the attributes
    set pairs [Attributes $where $text]
    foreach key [dict keys $pairs] {
        if {$key ni $attributes} {
            Fail ATTRIBUTE "$where: $symbol instance gives $key, which the writer does not map"
        }
    }
    if {![dict exists $pairs name] || ![regexp {^[A-Za-z0-9_]+$} [dict get $pairs name]]} {
        Fail ATTRIBUTE "$where: $symbol instance has no plain name"
    }
    set name [dict get $pairs name]
    foreach key {W L} {
        if {![dict exists $pairs $key]} {
            Fail ATTRIBUTE "$where: $name has no $key"
        }
        set value [dict get $pairs $key]
        if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || !($value > 0)} {
            Fail NUMBER "$where: $name has $key=$value, which is not a number above zero"
        }
    }
    foreach key {nf mult} {
        if {[dict exists $pairs $key] && ![regexp {^[1-9][0-9]*$} [dict get $pairs $key]]} {
            Fail NUMBER "$where: $name has $key=[dict get $pairs $key], which is not a whole number above zero"
        }
    }
    foreach key {model spiceprefix} {
        if {[dict exists $pairs $key] && ![regexp {^[A-Za-z0-9_]+$} [dict get $pairs $key]]} {
            Fail ATTRIBUTE "$where: $name has $key=[dict get $pairs $key], which is not a plain word"
        }
    }

    # Take the symbol's model where the instance names none, as the symbol's template does.
    set model [file rootname [file tail $symbol]]
    if {[dict exists $pairs model]} {
        set model [dict get $pairs model]
    }

    # Map the device
    # A mapper error gains the schematic line and keeps the mapper's error code.
    set device [dict create name $name model $prefix$model w [dict get $pairs W] l [dict get $pairs L]]
    if {[catch {
        set kind [::abtrack::mapper::kind $name $prefix$model]
        set mapped [::abtrack::mapper::map_device $device $template]
    } message options]} {
        return -code error -errorcode [dict get $options -errorcode] "$where: $message"
    }
    if {$kind ne [dict get $symbols $symbol]} {
        Fail SYMBOL "$where: $name is a $kind model on the [dict get $symbols $symbol] symbol $symbol"
    }
    set target [dict get $mapped model]
    if {![string match $prefix* $target]} {
        Fail MODEL "$where: target model $target of $name is not one of the kit's $prefix devices"
    }
    set target [string range $target [string length $prefix] end]

    # Write the attributes back
    dict set pairs W [dict get $mapped w]
    dict set pairs L [dict get $mapped l]
    dict set pairs nf 1
    dict set pairs model $target
    set text {}
    dict for {key value} $pairs {
        append text $key=$value \n
    }
    return "C {sky130_fd_pr/$target.sym} $x $y $rotation $flip {$text}"
}

# Read an instance's attributes as key and value pairs, in their order
proc ::abtrack::schematic::Attributes {where text} {
    set pairs {}
    set rest $text
    while {![regexp {^\s*$} $rest]} {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=("(?:[^"\\]|\\.)*"|[^\s"]*)(.*)$} $rest -> key value rest]} {
            Fail ATTRIBUTE "$where: cannot read the attributes from \"[string range [string trim $rest] 0 40]\""
        }
        if {[dict exists $pairs $key]} {
            Fail ATTRIBUTE "$where: the attributes give $key twice"
        }
        dict set pairs $key $value
    }
    return $pairs
}

# Write a file beside its target and move it in place
# A failure before the move leaves an earlier target as it was.
proc ::abtrack::schematic::WriteText {path text} {
    set folder [file dirname $path]
    if {[catch {file mkdir $folder} message]} {
        Fail WRITE "$path: cannot make the folder: $message"
    }

    # Open a new file beside the target
    set partial {}
    for {set count 0} {$count < 100} {incr count} {
        set candidate [file join $folder .[file tail $path].[pid].$count]
        if {![catch {open $candidate {WRONLY CREAT EXCL} 0666} channel]} {
            set partial $candidate
            break
        }
        if {![file exists $candidate]} {
            Fail WRITE "$path: cannot write beside the target: $channel"
        }
    }
    if {$partial eq ""} {
        Fail WRITE "$path: no free name for a file beside the target"
    }

    # Write the bytes and move them in place
    fconfigure $channel -translation binary
    if {[catch {puts -nonewline $channel $text} message]} {
        catch {close $channel}
        file delete -- $partial
        Fail WRITE "$path: cannot write: $message"
    }
    if {[catch {close $channel} message]} {
        file delete -- $partial
        Fail WRITE "$path: cannot write: $message"
    }
    if {[catch {file rename -force -- $partial $path} message]} {
        file delete -- $partial
        Fail WRITE "$path: cannot move the new file in place: $message"
    }
}

# Raise an error with a code that names its cause
proc ::abtrack::schematic::Fail {code message} {
    return -code error -errorcode [list ABTRACK SCHEMATIC $code] $message
}
