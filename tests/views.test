# LEF and CDL writer tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::views {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cdlWriter [file join $root scripts write_cdl.sh]
    variable lefWriter [file join $root scripts write_lef.sh]
    variable cases [file join $root tests cases views]
    variable folders {}
    variable count 0

    # Ports of each central cell, in schematic order
    variable ports {
        abtrack_hd__inv_1       {A VGND VNB VPB VPWR Y}
        abtrack_hd__tap_1       {VGND VPWR}
        abtrack_hd__dcvs_xor2_1 {A A_N B B_N VGND VNB VPB VPWR X X_N}
        abtrack_hd__dcvs_ao21_1 {A1 A1_N A2 A2_N B1 B1_N VGND VNB VPB VPWR X X_N}
    }
}

# Make a temporary folder that clean removes
proc views::folder {} {
    variable folders
    variable count
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    while 1 {
        set path [file join $base "views-test-[pid]-[incr count]"]
        if {![file exists $path]} break
    }
    file mkdir $path
    lappend folders $path
    return $path
}

proc views::clean {} {
    variable folders
    foreach path $folders {
        file delete -force $path
    }
    set folders {}
}

# Run a writer in a folder and return its exit status and output
# A writer that cannot be started raises an error, so a missing script never counts as a
# writer that failed on purpose.
proc views::run {folder writer args} {
    set here [pwd]
    cd $folder
    set status [catch {exec $writer {*}$args 2>@1} output options]
    cd $here
    regsub {\n?child process exited abnormally$} $output {} output
    foreach line [split $output \n] {
        puts "    $line"
    }
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "cannot run [file tail $writer]: $output"
    }
    return [list [lindex $code 2] $output]
}

# Files in a folder, hidden ones too
proc views::listing {folder} {
    set names {}
    foreach name [glob -nocomplain -tails -directory $folder * .*] {
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    return [lsort $names]
}

proc views::read_bytes {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc views::write_bytes {path data} {
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# Build one view twice and compare the bytes
# The second build runs a second later from a copy of the scripts and the source in another
# folder, as a clean clone would, so any absolute path or time in the view shows.
proc views::build_twice {writer source name} {
    variable root
    set first [folder]
    set second [folder]
    set clone [file join $second clone]
    file mkdir [file join $clone cells]
    file copy [file join $root scripts] [file join $clone scripts]
    file copy $source [file join $clone cells]

    lassign [run $first $writer $source [file join $first $name]] status output
    if {$status != 0} {
        return "first build failed: $output"
    }
    set firstTime [clock seconds]
    after 1100

    set cloneWriter [file join $clone scripts [file tail $writer]]
    set cloneSource [file join $clone cells [file tail $source]]
    lassign [run $second $cloneWriter $cloneSource [file join $second $name]] status output
    if {$status != 0} {
        return "second build failed: $output"
    }
    if {[clock seconds] <= $firstTime} {
        return "the builds ran in the same second"
    }

    set firstView [read_bytes [file join $first $name]]
    set secondView [read_bytes [file join $second $name]]
    if {$firstView eq ""} {
        return "empty view"
    }
    if {$firstView ne $secondView} {
        set firstLines [split $firstView \n]
        set secondLines [split $secondView \n]
        for {set line 0} {$line < [llength $firstLines]} {incr line} {
            if {[lindex $firstLines $line] ne [lindex $secondLines $line]} break
        }
        return "line [expr {$line + 1}] differs: [lindex $firstLines $line] | [lindex $secondLines $line]"
    }
    return same
}

# Start a Magic that holds a layout open, and return its process id
proc views::hold {folder source} {
    set marker [file join $folder held]
    set script [file join $folder hold.tcl]
    write_bytes $script [join [list \
        [list load [file rootname $source]] \
        "close \[[list open $marker w]\]" \
        {after 60000} \
        {exit 0} \
        ""] \n]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set process [exec env HOME=$folder magic -dnull -noconsole -rcfile $rcfile $script \
        < /dev/null > [file join $folder hold.log] 2>@1 &]

    for {set wait 0} {$wait < 300 && ![file exists $marker]} {incr wait} {
        after 100
    }
    if {![file exists $marker]} {
        release $process
        error "the holding Magic did not load [file tail $source]"
    }
    puts "    Magic $process holds [file tail $source]"
    return $process
}

proc views::release {process} {
    if {$process ne ""} {
        catch {exec kill $process}
    }
}

# Check that a run failed, said why and left nothing behind
proc views::failure {folder writer source name message} {
    lassign [run $folder $writer $source [file join $folder out $name]] status output
    set result {}
    if {$status == 0} {
        lappend result "exit status 0"
    }
    if {![string match *$message* $output]} {
        lappend result "no message '$message'"
    }
    if {[file exists [file join $folder out]]} {
        lappend result "left [listing [file join $folder out]]"
    }
    if {$result eq ""} {
        return failed
    }
    return $result
}

foreach {cell ports} $::views::ports {
    testConstraint schematic_$cell [file exists [file join $::views::root cells $cell.sch]]
    testConstraint layout_$cell [file exists [file join $::views::root cells $cell.mag]]
}

# Determinism
test views-1.1 {CDL of inv_1 built twice is the same} -body {
    views::build_twice $::views::cdlWriter \
        [file join $::views::root cells abtrack_hd__inv_1.sch] abtrack_hd__inv_1.cdl
} -cleanup {
    views::clean
} -result same

test views-1.2 {LEF of inv_1 built twice is the same} -body {
    views::build_twice $::views::lefWriter \
        [file join $::views::root cells abtrack_hd__inv_1.mag] abtrack_hd__inv_1.lef
} -cleanup {
    views::clean
} -result same

test views-1.3 {CDL names its generator and source and no folder} -body {
    set folder [views::folder]
    set out [file join $folder abtrack_hd__inv_1.cdl]
    views::run $folder $::views::cdlWriter [file join $::views::root cells abtrack_hd__inv_1.sch] $out
    set data [views::read_bytes $out]
    list [lindex [split $data \n] 0] \
        [string first $::views::root $data] [string first $folder $data] [string first sch_path $data]
} -cleanup {
    views::clean
} -result {{* abtrack_hd__inv_1 CDL, generated by scripts/write_cdl.sh from cells/abtrack_hd__inv_1.sch} -1 -1 -1}

test views-1.4 {LEF names its generator and source and no folder} -body {
    set folder [views::folder]
    set out [file join $folder abtrack_hd__inv_1.lef]
    views::run $folder $::views::lefWriter [file join $::views::root cells abtrack_hd__inv_1.mag] $out
    set data [views::read_bytes $out]
    list [lrange [split $data \n] 0 1] [string first $::views::root $data] [string first $folder $data]
} -cleanup {
    views::clean
} -result {{{# abtrack_hd__inv_1 LEF, generated by scripts/write_lef.sh from cells/abtrack_hd__inv_1.mag} {VERSION 5.7 ;}} -1 -1}

test views-1.5 {LEF is the same while another Magic holds the layout} -body {
    set folder [views::folder]
    set source [file join $folder abtrack_hd__inv_1.mag]
    file copy [file join $::views::root cells abtrack_hd__inv_1.mag] $source
    set holder {}
    views::run $folder $::views::lefWriter $source [file join $folder free.lef]
    set holder [views::hold $folder $source]
    views::run $folder $::views::lefWriter $source [file join $folder held.lef]
    expr {[views::read_bytes [file join $folder held.lef]] eq [views::read_bytes [file join $folder free.lef]]}
} -cleanup {
    views::release $holder
    views::clean
} -result 1

# Failures
test views-2.1 {CDL writer fails on a missing schematic} -body {
    set folder [views::folder]
    views::failure $folder $::views::cdlWriter [file join $folder abtrack_hd__none_1.sch] \
        abtrack_hd__none_1.cdl "no schematic"
} -cleanup {
    views::clean
} -result failed

test views-2.2 {LEF writer fails on a missing layout} -body {
    set folder [views::folder]
    views::failure $folder $::views::lefWriter [file join $folder abtrack_hd__none_1.mag] \
        abtrack_hd__none_1.lef "no layout"
} -cleanup {
    views::clean
} -result failed

test views-2.3 {CDL writer fails on a garbled schematic} -body {
    set folder [views::folder]
    set source [file join $folder abtrack_hd__inv_1.sch]
    views::write_bytes $source "net A from 0 0 to 40 0\nno records here\n"
    views::failure $folder $::views::cdlWriter $source abtrack_hd__inv_1.cdl "not an xschem schematic"
} -cleanup {
    views::clean
} -result failed

test views-2.4 {CDL writer fails on a symbol that xschem cannot find} -body {
    set folder [views::folder]
    set source [file join $folder abtrack_hd__inv_1.sch]
    set text [views::read_bytes [file join $::views::root cells abtrack_hd__inv_1.sch]]
    views::write_bytes $source [string map {sky130_fd_pr/nfet_01v8.sym nokit/nfet_01v8.sym} $text]
    views::failure $folder $::views::cdlWriter $source abtrack_hd__inv_1.cdl "cannot find"
} -cleanup {
    views::clean
} -result failed

test views-2.5 {CDL writer fails when xschem reports an error} -body {
    set folder [views::folder]
    set source [file join $folder abtrack_hd__open_1.sch]
    views::write_bytes $source [join {
        "v {xschem version=3.4.7 file_version=1.2}"
        "G {}" "K {}" "V {}" "S {}" "E {}"
        "C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=A}"
        "C {devices/opin.sym} 200 0 0 0 {name=p2 lab=Y}"
        ""
    } \n]
    views::failure $folder $::views::cdlWriter $source abtrack_hd__open_1.cdl "xschem exited with status"
} -cleanup {
    views::clean
} -result failed

test views-2.6 {LEF writer fails on a garbled layout} -body {
    set folder [views::folder]
    set source [file join $folder abtrack_hd__inv_1.mag]
    views::write_bytes $source "magic\ntech sky130A\n<< locali >>\nrect 0 0\n<< end\n"
    views::failure $folder $::views::lefWriter $source abtrack_hd__inv_1.lef "could not read"
} -cleanup {
    views::clean
} -result failed

test views-2.7 {a failed build keeps an earlier view unchanged} -body {
    set folder [views::folder]
    set out [file join $folder abtrack_hd__inv_1.cdl]
    views::write_bytes $out "earlier\n"
    set status [lindex [views::run $folder $::views::cdlWriter \
        [file join $folder abtrack_hd__none_1.sch] $out] 0]
    list [expr {$status != 0}] [views::read_bytes $out] [views::listing $folder]
} -cleanup {
    views::clean
} -result [list 1 "earlier\n" abtrack_hd__inv_1.cdl]

test views-2.8 {a CDL refused after it is written keeps an earlier view unchanged} -body {
    set folder [views::folder]
    set source [file join $folder abtrack_hd__inv_1.sch]
    set out [file join $folder abtrack_hd__inv_1.cdl]
    set text [views::read_bytes [file join $::views::root cells abtrack_hd__inv_1.sch]]

    # Include a model file by its absolute path, which names the schematic's folder
    set include ".include [file join [file normalize $folder] models.spice]"
    views::write_bytes $source [string map [list "\nS {}\n" "\nS {$include}\n"] $text]
    views::write_bytes $out "earlier\n"

    lassign [views::run $folder $::views::cdlWriter $source $out] status output
    list [expr {$status != 0}] [string match "*names a folder of this machine*" $output] \
        [views::read_bytes $out] [views::listing $folder]
} -cleanup {
    views::clean
} -result [list 1 1 "earlier\n" {abtrack_hd__inv_1.cdl abtrack_hd__inv_1.sch}]

test views-2.9 {CDL writer fails on a record that xschem skips} -body {
    set folder [views::folder]
    views::failure $folder $::views::cdlWriter [file join $::views::cases unknown_record.sch] \
        unknown_record.cdl "skipped unreadable records"
} -cleanup {
    views::clean
} -result failed

test views-2.10 {CDL writer fails on a missing symbol that xschem embedded} -body {
    set folder [views::folder]
    views::failure $folder $::views::cdlWriter [file join $::views::cases embedded_missing_symbol.sch] \
        embedded_missing_symbol.cdl "lacks a device"
} -cleanup {
    views::clean
} -result failed

test views-2.11 {LEF writer fails on a schematic given as the layout} -body {
    set folder [views::folder]
    set source [file join $folder abtrack_hd__inv_1.mag]
    file copy [file join $::views::root cells abtrack_hd__inv_1.sch] $source
    views::failure $folder $::views::lefWriter $source abtrack_hd__inv_1.lef "is not a Magic layout"
} -cleanup {
    views::clean
} -result failed

test views-2.12 {CDL writer fails on a device that xschem leaves out of the netlist} -body {
    set folder [views::folder]
    views::failure $folder $::views::cdlWriter [file join $::views::cases formatless_symbol.sch] \
        formatless_symbol.cdl "gives 1 device lines for 2 device instances"
} -cleanup {
    views::clean
} -result failed

# Port order of each drawn schematic
set number 0
foreach {cell ports} $::views::ports {
    test views-3.[incr number] "CDL of $cell lists its ports in order" -constraints schematic_$cell -body {
        set folder [views::folder]
        set out [file join $folder $cell.cdl]
        views::run $folder $::views::cdlWriter [file join $::views::root cells $cell.sch] $out
        set found {}
        foreach line [split [views::read_bytes $out] \n] {
            if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $line -> name list] && $name eq $cell} {
                lappend found [regexp -all -inline {\S+} $list]
            }
        }
        set found
    } -cleanup {
        views::clean
    } -result [list $ports]
}

# Pins of each drawn layout
set number 0
foreach {cell ports} $::views::ports {
    test views-4.[incr number] "LEF of $cell has one pin for each port" -constraints layout_$cell -body {
        set folder [views::folder]
        set out [file join $folder $cell.lef]
        views::run $folder $::views::lefWriter [file join $::views::root cells $cell.mag] $out
        set pins {}
        set macros {}
        foreach line [split [views::read_bytes $out] \n] {
            if {[regexp {^MACRO\s+(\S+)} $line -> name]} {
                lappend macros $name
            }
            if {[regexp {^\s*PIN\s+(\S+)} $line -> name]} {
                lappend pins $name
            }
        }
        list $macros [lsort $pins]
    } -cleanup {
        views::clean
    } -result [list $cell [lsort $ports]]
}

views::clean
cleanupTests
