# Source cell reader tests

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::readerTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases reader]
    variable cdl [file join $root lib abtrack_hd cdl]
    variable base [expr {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne "" ? $::env(TMPDIR) : "/tmp"}]
    variable scratch [file join $base abtrack-reader-[pid]]
    variable runs 0
    source [file join $root abtrack reader.tcl]
    namespace import ::abtrack::reader::*
}

namespace eval ::readerTest {
    file mkdir $scratch

    proc committed {name} {
        variable cases
        return [file join $cases $name]
    }

    # Run a body in headless Magic with the reader loaded, in a folder of its
    # own, and return its result, or raise its error. Magic runs with a home
    # of its own, because Magic 8.3.629 crashes when HOME is unset.
    proc inMagic {body} {
        variable root
        variable scratch
        variable runs
        set folder [file join $scratch magic[incr runs]]
        file mkdir [file join $folder home]
        set script [file join $folder run.tcl]
        set channel [open $script w]
        puts $channel [list source [file join $root abtrack reader.tcl]]
        puts $channel [list set folder $folder]
        puts $channel "if {\[catch {$body} result\]} {puts \"READER ERROR: \[string map {\\n { }} \$result\]\"} else {puts \"READER RESULT: \$result\"}"
        puts $channel "quit -noprompt"
        close $channel
        set here [pwd]
        cd $folder
        set status [catch {
            exec env HOME=[file join $folder home] timeout 120 magic -dnull -noconsole \
                -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] $script </dev/null 2>@1
        } output]
        cd $here
        if {[regexp -line {^READER RESULT: (.*)$} $output -> result]} {
            return $result
        }
        if {[regexp -line {^READER ERROR: (.*)$} $output -> message]} {
            error $message
        }
        error "Magic gave no reader result (status $status): [string range $output end-400 end]"
    }

    # Read a committed cell in Magic and check it against a netlist, and
    # return the named devices as name, width, fingers and members
    proc readAndCheck {cell netlist} {
        variable root
        inMagic [string map [list @CELL@ $cell @MAG@ [file join $root cells $cell.mag] @CDL@ $netlist] {
            set source [::abtrack::reader::read_cell @MAG@ [file join $folder @CELL@]]
            set schematic [::abtrack::reader::parse_cdl @CDL@ @CELL@]
            set named [::abtrack::reader::check @CELL@ $source $schematic]
            list [dict get $source ports] [lmap strip [dict get $source strips] {dict get $strip order}] \
                [lmap device $named {list [dict get $device name] [format %.3f [dict get $device w]] [dict get $device fingers]}]
        }]
    }

    puts "reader: scratch folder $scratch"

    # The central cells

    test reader-1.1 {dcvs_xor2_1 reads as 14 devices from 24 fingers, in one nfet strip and two pfet strips} -body {
        lassign [readAndCheck abtrack_hd__dcvs_xor2_1 [file join $cdl abtrack_hd__dcvs_xor2_1.cdl]] ports strips devices
        list $ports [llength $strips] [lindex $strips 2] [llength $devices] \
            [tcl::mathop::+ {*}[lmap device $devices {lindex $device 2}]] [lsearch -inline -index 0 $devices MP1]
    } -result {{A A_N B B_N VGND VNB VPB VPWR X X_N} 3 {VPWR nxn X_N} 14 24 {MP1 0.990 2}}

    # The true tree of dcvs_ao21_1 as drawn, read from its script: VGND, A2,
    # t1, A1, nx, A1, t1, A2, VGND, then the B1 pair and the X output
    test reader-1.2 {dcvs_ao21_1 gives the Euler order of its true tree} -body {
        lassign [readAndCheck abtrack_hd__dcvs_ao21_1 [file join $cdl abtrack_hd__dcvs_ao21_1.cdl]] ports strips devices
        list [llength $strips] [lindex $strips 2] [llength $devices] [lsearch -inline -index 0 $devices MT3]
    } -result {5 {VGND A2 t1 A1 nx A1 t1 A2 VGND B1 nx B1 VGND nx X} 12 {MT3 1.300 2}}

    test reader-1.3 {inv_1 reads as two devices} -body {
        readAndCheck abtrack_hd__inv_1 [file join $cdl abtrack_hd__inv_1.cdl]
    } -result {{A VGND VNB VPB VPWR Y} {{VGND A Y} {VPWR A Y}} {{M1 0.550 1} {M2 0.840 1}}}

    test reader-1.4 {tap_1 has no device and two ports} -body {
        readAndCheck abtrack_hd__tap_1 [file join $cdl abtrack_hd__tap_1.cdl]
    } -result {{VGND VPWR} {} {}}

    # Planted mismatches

    test reader-2.1 {a layout with one device more than its schematic stops naming the device} -body {
        readAndCheck abtrack_hd__dcvs_xor2_1 [committed abtrack_hd__dcvs_xor2_1_short.cdl]
    } -returnCodes error -match glob \
        -result {abtrack_hd__dcvs_xor2_1: the layout has 14 devices after merging fingers and the schematic 13, and layout device D* (sky130_fd_pr__nfet_01v8, gate B_N, VGND and c2) has no partner in the schematic}

    test reader-2.2 {a swapped port order stops naming the port} -body {
        readAndCheck abtrack_hd__dcvs_xor2_1 [committed abtrack_hd__dcvs_xor2_1_swapped.cdl]
    } -returnCodes error -result {abtrack_hd__dcvs_xor2_1: port 1 is A in the layout and A_N in the schematic}

    test reader-2.3 {a device of another width stops naming the device and the field} -body {
        readAndCheck abtrack_hd__inv_1 [committed abtrack_hd__inv_1_wide.cdl]
    } -returnCodes error -result {abtrack_hd__inv_1: device M1 has W 0.650 um in the schematic and 0.550 um in the layout}

    test reader-2.4 {a missing schematic netlist stops} -body {
        readAndCheck abtrack_hd__inv_1 [committed abtrack_hd__none_1.cdl]
    } -returnCodes error -result "[committed abtrack_hd__none_1.cdl]: no schematic netlist"

    test reader-2.5 {a garbled layout stops before Magic reads it} -body {
        inMagic [list ::abtrack::reader::read_cell [committed garbled.mag] \$folder]
    } -returnCodes error -result "[committed garbled.mag]:6: 'oops' is not a whole number"

    # Extraction files

    test reader-3.1 {two fingers drawn in opposite directions merge into one device} -body {
        set devices [dict get [parse_ext [committed two_fingers.ext]] devices]
        set merged [merge $devices]
        list [llength $devices] [llength $merged] [format %.3f [dict get [lindex $merged 0] w]] \
            [dict get [lindex $merged 0] members] [dict get [lindex $merged 0] terminals]
    } -result {2 1 0.840 {D1 D2} {VGND Y}}

    test reader-3.2 {a .ext without a scale is no extraction} -body {
        parse_ext [committed no_scale.ext]
    } -returnCodes error -result "[committed no_scale.ext]:5: a device comes before the scale"

    test reader-3.3 {a device line with one terminal stops} -body {
        parse_ext [committed short_device.ext]
    } -returnCodes error -result "[committed short_device.ext]:6: a device needs a substrate, a gate and two terminals, each with its length and attributes"

    test reader-3.4 {an unknown device model stops} -body {
        parse_ext [committed unknown_model.ext]
    } -returnCodes error -result "[committed unknown_model.ext]:6: device model 'nokit__nfet' is not one of sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8, sky130_fd_pr__pfet_01v8_hvt"

    test reader-3.5 {two names for one port index stop} -body {
        parse_ext [committed port_twice.ext]
    } -returnCodes error -result "[committed port_twice.ext]: port 1 is named both A and B"

    test reader-3.6 {a garbled width stops} -body {
        parse_ext [committed garbled_width.ext]
    } -returnCodes error -result "[committed garbled_width.ext]:6: '8x4' is not a number"

    test reader-3.7 {a missing extraction stops} -body {
        parse_ext [committed absent.ext]
    } -returnCodes error -result "[committed absent.ext]: no extraction"

    # Euler order

    proc twoGates {} {
        return [list [dict create name D1 gate A terminals {Y VGND}] [dict create name D2 gate B terminals {Y VGND}]]
    }

    test reader-4.1 {the order runs node, gate, node from left to right} -body {
        euler {gates {D1 D2}} [twoGates] {D1 {VGND Y} D2 {Y VGND}}
    } -result {VGND A Y B VGND}

    test reader-4.2 {the same gates in the other order give the other walk} -body {
        euler {gates {D2 D1}} [twoGates] {D1 {Y VGND} D2 {VGND Y}}
    } -result {VGND B Y A VGND}

    test reader-4.3 {nodes that disagree between two gates stop} -body {
        euler {gates {D1 D2}} [twoGates] {D1 {VGND Y} D2 {VGND Y}}
    } -returnCodes error -result {the diffusion between A and D2 is Y on one side and VGND on the other}

    test reader-4.4 {a side that is no terminal of its device stops} -body {
        euler {gates {D1}} [twoGates] {D1 {VGND X}}
    } -returnCodes error -result {device D1 has VGND and X beside its gate but terminals Y and VGND}

    # Schematic netlists

    test reader-5.1 {a netlist without the cell's subcircuit stops} -body {
        parse_cdl [file join $cdl abtrack_hd__inv_1.cdl] abtrack_hd__nokit_1
    } -returnCodes error -result "[file join $cdl abtrack_hd__inv_1.cdl]: no subcircuit abtrack_hd__nokit_1"

    test reader-5.2 {a schematic device takes W times m} -body {
        set path [file join $scratch doubled.cdl]
        set channel [open $path w]
        puts $channel ".subckt cell A Y VGND VNB\nXM1 Y A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2\n.ends"
        close $channel
        format %.3f [dict get [lindex [dict get [parse_cdl $path cell] devices] 0] w]
    } -result 0.840

    file delete -force $scratch
    cleanupTests
}
namespace delete ::readerTest
