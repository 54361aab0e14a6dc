# DCVS resize study tests

package require tcltest 2.5

namespace eval ::sizingTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases sizing]
    variable extracted [file join $root build extracted]

    source [file join $root studies sizing.tcl]
    namespace import ::abtrack::sizing::*

    # Make a scratch folder for generated files
    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base abtrack-sizing-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "sizing: study [file join $root studies sizing.tcl], cases in $cases and $scratch"

    proc committed {name} {
        variable cases
        return [file join $cases $name]
    }

    proc generated {name} {
        variable scratch
        return [file join $scratch $name]
    }

    # Return the extracted netlist of a cell, which make check extracts
    # before the tests run
    proc extractedNetlist {cell} {
        variable extracted
        set path [file join $extracted abtrack_hd__$cell.spice]
        if {![file isfile $path]} {
            error "$path is missing; run signoff extract signoff/hd.toml"
        }
        return $path
    }

    proc cell {name} {
        return [::abtrack::margin::subcircuit [extractedNetlist $name]]
    }

    proc rolesOf {name} {
        set description [::abtrack::sizing::description abtrack_hd__$name]
        return [classify [cell $name] [dict get $description inputs] [dict get $description outputs]]
    }

    # Group a role dict by role, devices in netlist order
    proc byRole {roles} {
        set result {}
        foreach role $::abtrack::sizing::role_names {
            dict set result $role [dict keys [dict filter $roles value $role]]
        }
        return $result
    }

    # Return the lines of two subcircuits that differ, by device name
    proc changed {one other} {
        set result {}
        foreach first [dict get $one lines] second [dict get $other lines] {
            if {$first ne $second} {
                lappend result [lindex [split $first] 0]
            }
        }
        return $result
    }

    # Return a parameter of a device line
    proc param {subcircuit device key} {
        foreach line [dict get $subcircuit lines] {
            set found [::abtrack::margin::device $line]
            if {[dict size $found] > 0 && [dict get $found name] eq $device} {
                return [dict get $found params $key]
            }
        }
        error "no device $device"
    }

    # Roles

    test sizing-1.1 {the roles of dcvs_xor2_1} -body {
        byRole [rolesOf dcvs_xor2_1]
    } -result {keeper {X3 X6 X7 X9} tree {X0 X1 X2 X4 X5 X8 X12 X13 X14 X16 X17 X18 X19 X20 X21 X22} output_nfet {X15 X23} output_pfet {X10 X11}}

    test sizing-1.2 {the roles of dcvs_ao21_1} -body {
        byRole [rolesOf dcvs_ao21_1]
    } -result {keeper {X8 X10 X11 X16} tree {X0 X1 X2 X4 X5 X6 X9 X12 X14 X15 X17 X18} output_nfet {X3 X19} output_pfet {X7 X13}}

    test sizing-1.3 {a pfet gated by an input fits no role} -body {
        classify [::abtrack::margin::subcircuit [committed stray_pfet.spice]] {A A_N B B_N} {X X_N}
    } -returnCodes error -result {abtrack_hd__dcvs_xor2_1: X23 (pfet, gate a, x and vpwr) fits no role}

    test sizing-1.4 {the two B1 fingers are the lone tree nfets of dcvs_ao21_1, and dcvs_xor2_1 has none} -body {
        list [::abtrack::sizing::lone_trees [cell dcvs_ao21_1] [rolesOf dcvs_ao21_1]] \
            [::abtrack::sizing::lone_trees [cell dcvs_xor2_1] [rolesOf dcvs_xor2_1]]
    } -result {{X1 X15} {}}

    # Scaling by role

    test sizing-2.1 {scaling the trees changes only tree devices, by the factor} -body {
        set drawn [cell dcvs_ao21_1]
        set roles [rolesOf dcvs_ao21_1]
        set resized [resize $drawn $roles {tree 1.5}]
        set wrong {}
        foreach line [dict get $drawn lines] {
            set device [::abtrack::margin::device $line]
            if {[dict size $device] == 0 || [dict get $roles [dict get $device name]] ne "tree"} {
                continue
            }
            set name [dict get $device name]
            foreach key {w ad as pd ps} {
                set expected [expr {1.5 * [dict get $device params $key]}]
                if {abs([param $resized $name $key] - $expected) > 1e-9} {
                    lappend wrong "$name $key"
                }
            }
            if {[param $resized $name l] ne [dict get $device params l]} {
                lappend wrong "$name l"
            }
        }
        list [changed $drawn $resized] $wrong
    } -result {{X0 X1 X2 X4 X5 X6 X9 X12 X14 X15 X17 X18} {}}

    test sizing-2.2 {scaling the output nfets leaves keepers, trees and output pfets as drawn} -body {
        set drawn [cell dcvs_xor2_1]
        set resized [resize $drawn [rolesOf dcvs_xor2_1] {output_nfet 2}]
        list [changed $drawn $resized] [lsearch -inline -glob [dict get $resized lines] {X23 *}] \
            [expr {[dict get $resized ports] eq [dict get $drawn ports]}]
    } -result {{X15 X23} {X23 VGND nx X VNB sky130_fd_pr__nfet_01v8 ad=0.2405 pd=2.04 as=0.338 ps=3.64 w=1.3 l=0.15} 1}

    test sizing-2.3 {a keeper model changes the keepers alone} -body {
        set drawn [cell dcvs_xor2_1]
        set resized [resize $drawn [rolesOf dcvs_xor2_1] {keeper 1.5} sky130_fd_pr__pfet_01v8]
        list [changed $drawn $resized] [lsearch -inline -glob [dict get $resized lines] {X9 *}] \
            [lsearch -inline -glob [dict get $resized lines] {X10 *}]
    } -result {{X3 X6 X7 X9} {X9 nxn nx VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.100245 pd=1.1475 as=0.177825 ps=1.6875 w=0.7425 l=0.15} {X10 X_N nxn VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.208 pd=2.12 as=0.208 ps=2.12 w=0.8 l=0.15}}

    test sizing-2.4 {factor 1 on every role gives the drawn lines} -body {
        set drawn [cell dcvs_ao21_1]
        changed $drawn [resize $drawn [rolesOf dcvs_ao21_1] {keeper 1 tree 1 output_nfet 1 output_pfet 1}]
    } -result {}

    test sizing-2.5 {an unknown role fails} -body {
        resize [cell dcvs_xor2_1] [rolesOf dcvs_xor2_1] {trees 1.5}
    } -returnCodes error -result {no role 'trees'; the factors are keeper, tree, lone_tree, output_nfet, output_pfet}

    test sizing-2.6 {a factor of zero fails} -body {
        resize [cell dcvs_xor2_1] [rolesOf dcvs_xor2_1] {keeper 0}
    } -returnCodes error -result {factor '0' of keeper is not a number above zero}

    test sizing-2.7 {a lone tree factor replaces the tree factor of B1 alone} -body {
        set resized [resize [cell dcvs_ao21_1] [rolesOf dcvs_ao21_1] {tree 1.5 lone_tree 2}]
        list [param $resized X0 w] [param $resized X1 w] [param $resized X15 w] [param $resized X8 w]
    } -result {0.975 1.3 1.3 0.42}

    # Each keeper of dcvs_xor2_1 is two 0.495 um fingers, which 0.75 would
    # take to 0.37 um. X6 runs the other way round from X3, so its source
    # junction joins X3's drain: ad is 0.75 (0.1287 + 0.06683) and as is
    # 0.75 (0.06683 + 0.06683). X9 joins X7 in the same way.
    test sizing-2.8 {fingers taken under 0.42 um are joined into one device} -body {
        set drawn [cell dcvs_xor2_1]
        set resized [resize $drawn [rolesOf dcvs_xor2_1] {keeper 0.75}]
        list [llength [dict get $drawn lines]] [llength [dict get $resized lines]] \
            [lsearch -inline -glob [dict get $resized lines] {X3 *}] \
            [lsearch -inline -glob [dict get $resized lines] {X6 *}] [param $resized X7 w] \
            [lsearch -inline -glob [dict get $resized lines] {X9 *}]
    } -result {117 115 {X3 VPWR nxn nx VPB sky130_fd_pr__pfet_01v8_hvt ad=0.146647 pd=1.70625 as=0.100245 ps=1.1475 w=0.7425 l=0.15} {} 0.7425 {}}

    # Candidate sizes from the widths of commit 4adaa61

    test sizing-2.9 {each role of the drawn cells has one width} -body {
        list [role_widths [cell dcvs_xor2_1] [rolesOf dcvs_xor2_1]] \
            [role_widths [cell dcvs_ao21_1] [rolesOf dcvs_ao21_1]]
    } -result {{tree 1.3 keeper 0.99 output_pfet 0.8 output_nfet 0.65} {tree 1.3 lone_tree 1.3 output_nfet 0.65 output_pfet 0.8 keeper 0.84}}

    test sizing-2.10 {a candidate's factors give the sizes of commit 4adaa61 times its factors} -body {
        set result {}
        foreach {name candidate} {dcvs_xor2_1 {keeper 2.380952 output_nfet 1.547619 tree 1.547619 output_pfet 0.75}
                                  dcvs_ao21_1 {keeper 1 output_nfet 1 tree 1.5}} {
            set drawn [cell $name]
            set roles [rolesOf $name]
            set widths [role_widths [resize $drawn $roles [role_factors $drawn $roles $candidate]] $roles]
            lappend result [lmap role {keeper tree lone_tree output_nfet output_pfet} {
                if {[dict exists $widths $role]} {
                    format %.3f [dict get $widths $role]
                } else {
                    string cat -
                }
            }]
        }
        set result
    } -result {{1.000 1.300 - 0.650 0.630} {0.420 1.260 0.630 0.420 0.840}}

    test sizing-2.11 {a lone tree factor of its own sets B1 apart from the tree} -body {
        set drawn [cell dcvs_ao21_1]
        set roles [rolesOf dcvs_ao21_1]
        set factors [role_factors $drawn $roles {keeper 2 tree 1.547619 lone_tree 2}]
        list [format %.4f [dict get $factors lone_tree]] [format %.4f [dict get $factors tree]]
    } -result {0.6462 1.0000}

    test sizing-2.12 {a role whose devices differ in width fails} -body {
        set drawn [cell dcvs_xor2_1]
        set lines [lmap line [dict get $drawn lines] {
            expr {[string match {X23 *} $line] ? [string map {w=0.65 w=0.7} $line] : $line}
        }]
        dict set drawn lines $lines
        role_widths $drawn [rolesOf dcvs_xor2_1]
    } -returnCodes error -result {abtrack_hd__dcvs_xor2_1: the output_nfet devices are 0.65 and 0.7 um wide, where the study needs one width}

    test sizing-2.13 {a cell without widths of commit 4adaa61 fails} -body {
        set drawn [cell dcvs_xor2_1]
        dict set drawn name abtrack_hd__nokit_1
        role_factors $drawn [rolesOf dcvs_xor2_1] {keeper 2}
    } -returnCodes error -result {abtrack_hd__nokit_1 has no widths of commit 4adaa61}

    test sizing-2.14 {a candidate factor of zero fails} -body {
        role_factors [cell dcvs_xor2_1] [rolesOf dcvs_xor2_1] {keeper 0}
    } -returnCodes error -result {factor '0' of keeper is not a number above zero}

    # Target mapping

    test sizing-3.1 {a 0.42 um nfet maps to 0.575 um at L 0.5 um} -body {
        map_size nfet 0.42 0.15
    } -result {0.575 0.5}

    test sizing-3.2 {a 0.42 um pfet is held at 0.42 um and lengthened by 0.42/0.357} -body {
        set scaled [expr {0.85 * 0.42}]
        list [map_size pfet 0.42 0.15] [::abtrack::sizing::snap [expr {0.5 * 0.42 / $scaled}]]
    } -result {{0.42 0.59} 0.59}

    test sizing-3.3 {widths snap to the nearest 5 nm} -body {
        list [map_size nfet 0.63 0.15] [map_size pfet 0.63 0.15] [map_size nfet 1.26 0.15] \
            [map_size pfet 0.84 0.15] [map_size pfet 0.5 0.15]
    } -result {{0.865 0.5} {0.535 0.5} {1.725 0.5} {0.715 0.5} {0.425 0.5}}

    test sizing-3.4 {a source length over 0.5 um is kept} -body {
        map_size nfet 1 0.8
    } -result {1.37 0.8}

    test sizing-3.5 {a kind without a target device fails} -body {
        map_size resistor 1 1
    } -returnCodes error -result {no target device for kind 'resistor'}

    test sizing-3.6 {the target xor2 has its fingers merged, g5v0d10v5 devices and the drawn wiring} -body {
        set target [retarget [cell dcvs_xor2_1]]
        set devices {}
        set models {}
        set wires 0
        foreach line [dict get $target lines] {
            set device [::abtrack::margin::device $line]
            if {[dict size $device] == 0} {
                incr wires
                continue
            }
            lappend devices [dict get $device name]
            lappend models [dict get $device model]
        }
        list $devices [lsort -unique $models] $wires [lsearch -inline -glob [dict get $target lines] {X10 *}]
    } -result {{X0 X1 X2 X3 X4 X5 X7 X8 X10 X11 X12 X13 X15 X23} {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5} 93 {X10 X_N nxn VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.1768 pd=1.802 as=0.1768 ps=1.802 w=0.68 l=0.5}}

    # X3 runs from VPWR to nx and X6 from nx to VPWR, so X6's source
    # junction joins X3's drain
    test sizing-3.7 {merged fingers add each junction to its own node} -body {
        set merged [::abtrack::sizing::merge [cell dcvs_xor2_1]]
        foreach entry $merged {
            if {[dict get $entry name] eq "X3"} {
                set device $entry
            }
        }
        list [dict get $device fingers] [format %.4f [dict get $device params w]] \
            [format %.4f [dict get $device params ad]] [format %.4f [dict get $device params as]] \
            [format %.3f [dict get $device params pd]] [format %.3f [dict get $device params ps]]
    } -result {2 0.9900 0.1955 0.1337 2.275 1.530}

    # Layout estimate

    test sizing-4.1 {fingers in the 0.65 um nfet and 1.0 um pfet bands} -body {
        list [fingers 0.63 0.65] [fingers 0.84 0.65] [fingers 1.26 0.65] [fingers 1.68 0.65] \
            [fingers 0.84 1.0] [fingers 1.26 1.0]
    } -result {1 2 2 3 1 2}

    test sizing-4.2 {the drawn rows' free room} -body {
        set template [::abtrack::template::load [file join $root templates hd.tcl]]
        list [row_slack [file join $root cells abtrack_hd__dcvs_xor2_1.mag] $template] \
            [row_slack [file join $root cells abtrack_hd__dcvs_ao21_1.mag] $template]
    } -result {{nfet 0.0 pfet 5.125} {nfet 0.14 pfet 4.145}}

    test sizing-4.3 {doubled output nfets add two nfet fingers, and wider keepers and output pfets in the band add none} -body {
        set template [::abtrack::template::load [file join $root templates hd.tcl]]
        set drawn [cell dcvs_xor2_1]
        set roles [rolesOf dcvs_xor2_1]
        set mag [file join $root cells abtrack_hd__dcvs_xor2_1.mag]
        set doubled [extra_sites $drawn [resize $drawn $roles {output_nfet 2}] $mag $template]
        set wider [extra_sites $drawn [resize $drawn $roles {keeper 1.5 output_pfet 1.2}] $mag $template]
        list [dict get $doubled added] [dict get $doubled sites] [dict get $wider added] [dict get $wider sites]
    } -result {{nfet 2 pfet 0} 3 {nfet 0 pfet 0} 0}

    # Missing and garbled netlists

    test sizing-5.1 {a missing netlist fails naming the file} -body {
        ::abtrack::margin::subcircuit [generated absent.spice]
    } -returnCodes error -result "[generated absent.spice]: no such netlist"

    test sizing-5.2 {a garbled width fails the resize and the mapping} -body {
        set netlist [::abtrack::margin::subcircuit [committed garbled_width.spice]]
        set roles [classify $netlist {A A_N B B_N} {X X_N}]
        list [catch {resize $netlist $roles {tree 1.5}} one] $one [catch {retarget $netlist} other] $other
    } -result {1 {abtrack_hd__dcvs_xor2_1: X7 has w=0.4x2, which is not a number} 1 {abtrack_hd__dcvs_xor2_1: X7 has w=0.4x2, which is not a number}}

    test sizing-5.3 {a device line cut after its nodes fails} -body {
        classify [::abtrack::margin::subcircuit [committed cut_device.spice]] {A A_N B B_N} {X X_N}
    } -returnCodes error -result {abtrack_hd__dcvs_xor2_1: 'X12 VGND B_N t1' is a transistor without four nodes}

    # Timing measurement on made-up waveforms

    # Write a waveform table and a log for a cell's tour in which both
    # outputs cross half the supply a given delay after each change's
    # input crossing, and the supply draws 1 uA throughout. The first and
    # last states leak 10 pA and the others 20 pA.
    proc madeUpRun {folder delays {name dcvs_xor2_1}} {
        set description [::abtrack::sizing::description abtrack_hd__$name]
        file mkdir $folder
        set plan [::abtrack::sizing::write_timing [file join $folder timing.sp] header.spice \
            [cell $name] $description 3e-9 1.8]
        set states [dict get $description states]
        set walk [dict get $plan walk]
        set first [lindex $states [lindex $walk 0]]
        set level [::abtrack::setup::evaluate [dict get $description functions X] $first X]
        set rows [list "time v(x_dut) v(x_n_dut) i(vvdd)" "0 [expr {1.8 * $level}] [expr {1.8 * !$level}] -1e-6"]
        foreach vertex [lrange $walk 1 end] crossing [lrange [dict get $plan crossings] 1 end] delay $delays {
            set next [::abtrack::setup::evaluate [dict get $description functions X] [lindex $states $vertex] X]
            if {$next != $level} {
                set at [expr {$crossing + $delay}]
                lappend rows "[expr {$at - 1e-11}] [expr {1.8 * $level}] [expr {1.8 * !$level}] -1e-6" \
                    "[expr {$at + 1e-11}] [expr {1.8 * $next}] [expr {1.8 * !$next}] -1e-6"
                set level $next
            }
        }
        set end [expr {[lindex [dict get $plan crossings] end] + 3e-9}]
        lappend rows "$end [expr {1.8 * $level}] [expr {1.8 * !$level}] -1e-6"
        ::abtrack::sizing::write_text [file join $folder timing.txt] [join $rows \n]\n
        set log {}
        set last [expr {[llength $states] - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            set leakage [expr {$index == 0 || $index == $last ? "1e-11" : "2e-11"}]
            append log "leakage_$index = $leakage\n"
        }
        ::abtrack::sizing::write_text [file join $folder timing.log] "${log}ngspice-45 done\n"
        return [::abtrack::sizing::measure_timing $folder $description $plan 1.8]
    }

    test sizing-6.1 {the worst delay is picked when it comes first} -body {
        set result [madeUpRun [generated first] {3e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10}]
        list [format %.0f [expr {1e12 * [dict get $result worst]}]] [dict get $result worst_change] \
            [dict get $result events] [format %.2f [expr {1e15 * [dict get $result energy]}]] [dict get $result leakages]
    } -result {300 {00 to 01, X rise} 8 5.40 {1e-11 2e-11 2e-11 1e-11}}

    # The tour's last change, from 11 to 00, leaves X low, so the last
    # change that switches is the eleventh
    test sizing-6.2 {the worst delay is picked when it comes last} -body {
        set result [madeUpRun [generated last] {1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 1e-10 3.5e-10 1e-10}]
        list [format %.0f [expr {1e12 * [dict get $result worst]}]] [dict get $result worst_change]
    } -result {350 {10 to 11, X fall}}

    test sizing-6.3 {an output that does not switch fails} -body {
        set description [::abtrack::sizing::description abtrack_hd__dcvs_xor2_1]
        set folder [generated stuck]
        madeUpRun $folder [lrepeat 12 1e-10]
        ::abtrack::sizing::write_text [file join $folder timing.txt] \
            "time v(x_dut) v(x_n_dut) i(vvdd)\n0 0 1.8 0\n1e-6 0 1.8 0\n"
        set plan [::abtrack::sizing::write_timing [file join $folder timing.sp] header.spice \
            [cell dcvs_xor2_1] $description 3e-9 1.8]
        ::abtrack::sizing::measure_timing $folder $description $plan 1.8
    } -returnCodes error -match glob -result {change 1, X: 0 V at * s, not within 10.0% of 1.8 V}

    test sizing-6.4 {a log without every leakage fails} -body {
        set description [::abtrack::sizing::description abtrack_hd__dcvs_xor2_1]
        set folder [generated short_log]
        madeUpRun $folder [lrepeat 12 1e-10]
        ::abtrack::sizing::write_text [file join $folder timing.log] "leakage_0 = 1e-11\nngspice-45 done\n"
        set plan [::abtrack::sizing::write_timing [file join $folder timing.sp] header.spice \
            [cell dcvs_xor2_1] $description 3e-9 1.8]
        ::abtrack::sizing::measure_timing $folder $description $plan 1.8
    } -returnCodes error -result "[generated short_log]/timing.log: no leakage_1 in the log"

    # Return a delay for each of the 56 changes of the ao21 tour, 0.1 ns
    # but for the changes given by number from 1
    proc ao21Delays {slow} {
        set delays [lrepeat 56 1e-10]
        dict for {change delay} $slow {
            lset delays $change-1 $delay
        }
        return $delays
    }

    # Change 1, from 000 to 001, moves B1 alone, and change 11, from 000 to
    # 110, moves A1 and A2
    test sizing-6.5 {the worst single-input delay is picked when it comes first, past a slower two-input change} -body {
        set result [madeUpRun [generated single_first] [ao21Delays {1 3e-10 11 4e-10}] dcvs_ao21_1]
        list [format %.0f [expr {1e12 * [dict get $result worst]}]] [dict get $result worst_change] \
            [format %.0f [expr {1e12 * [dict get $result worst_single]}]] [dict get $result worst_single_change]
    } -result {400 {000 to 110, X rise} 300 {000 to 001, X rise}}

    # Change 48, from 110 to 100, is the last change that moves one input
    # and switches the outputs. Change 13, from 000 to 111, moves all three.
    test sizing-6.6 {the worst single-input delay is picked when it comes last, after a slower three-input change} -body {
        set result [madeUpRun [generated single_last] [ao21Delays {13 4e-10 48 3.5e-10}] dcvs_ao21_1]
        list [format %.0f [expr {1e12 * [dict get $result worst]}]] [dict get $result worst_change] \
            [format %.0f [expr {1e12 * [dict get $result worst_single]}]] [dict get $result worst_single_change]
    } -result {400 {000 to 111, X rise} 350 {110 to 100, X fall}}

    # Made-up results of the study

    # Return results of one candidate for a cell, with its margins given in
    # the order of the library's margin conditions
    proc madeUpResults {cell sourceMargins targetMargins {arcs 300e-12}} {
        set results {}
        dict set results made_up $cell source timing {tt_025C_1v80 1.8 25} [dict create worst_single $arcs]
        foreach library {source target} margins [list $sourceMargins $targetMargins] {
            set conditions [dict get $::abtrack::sizing::libraries $library margins]
            if {[llength $conditions] != [llength $margins]} {
                error "$library has [llength $conditions] margin conditions, not [llength $margins]"
            }
            foreach condition $conditions margin $margins {
                dict set results made_up $cell $library margin $condition [dict create margin $margin]
            }
        }
        return $results
    }

    proc verdict {sourceMargins targetMargins {arcs 300e-12} {sites 0}} {
        set cell abtrack_hd__dcvs_xor2_1
        set results [madeUpResults $cell $sourceMargins $targetMargins $arcs]
        set layout [dict create made_up [dict create $cell [dict create sites $sites]]]
        set verdict [::abtrack::sizing::judge $results $layout made_up $cell]
        return [list [dict get $verdict meets] [dict get $verdict misses]]
    }

    # Least margin

    test sizing-7.1 {the least margin is picked when it comes first} -body {
        set results [madeUpResults abtrack_hd__dcvs_xor2_1 {1.25 2 2 2 2 2 2 3} {2 2 2 2 2}]
        ::abtrack::sizing::least_margin $results made_up abtrack_hd__dcvs_xor2_1 source
    } -result {1.25 {{sf_025C_1v80 1.6 -40}}}

    test sizing-7.2 {the least margin is picked when it comes last} -body {
        set results [madeUpResults abtrack_hd__dcvs_xor2_1 {3 2 2 2 2 2 2 1.25} {2 2 2 2 2}]
        ::abtrack::sizing::least_margin $results made_up abtrack_hd__dcvs_xor2_1 source
    } -result {1.25 {{fs_025C_1v80 1.95 125}}}

    test sizing-7.3 {a least margin at two conditions names both} -body {
        set results [madeUpResults abtrack_hd__dcvs_xor2_1 {2 1.5 2 2 1.5 2 2 2} {2 2 2 2 2}]
        ::abtrack::sizing::least_margin $results made_up abtrack_hd__dcvs_xor2_1 source
    } -result {1.5 {{sf_025C_1v80 1.6 125} {fs_025C_1v80 1.6 -40}}}

    test sizing-7.4 {a skipped condition does not count} -body {
        set results [madeUpResults abtrack_hd__dcvs_xor2_1 {2 2 2 2 2 2 2 2} {2.5 2 3 3 1.25}]
        list [::abtrack::sizing::least_margin $results made_up abtrack_hd__dcvs_xor2_1 target] \
            [::abtrack::sizing::least_margin $results made_up abtrack_hd__dcvs_xor2_1 target {{tt_025C_3v30 3.3 25}}]
    } -result {{1.25 {{tt_025C_3v30 3.3 25}}} {2 {{sf_025C_3v30 3.0 125}}}}

    test sizing-7.5 {a margin that is not a number fails} -body {
        set results [madeUpResults abtrack_hd__dcvs_xor2_1 {2 2 2 1.5x 2 2 2 2} {2 2 2 2 2}]
        ::abtrack::sizing::least_margin $results made_up abtrack_hd__dcvs_xor2_1 source
    } -returnCodes error -result {abtrack_hd__dcvs_xor2_1, candidate made_up, source: margin '1.5x' at sf_025C_1v80 1.95 125 is not a number}

    test sizing-7.6 {a library with no margin left to judge fails} -body {
        set results [madeUpResults abtrack_hd__dcvs_xor2_1 {2 2 2 2 2 2 2 2} {2 2 2 2 2}]
        dict set results made_up abtrack_hd__dcvs_xor2_1 target margin [dict create {tt_025C_3v30 3.3 25} {margin 2}]
        ::abtrack::sizing::least_margin $results made_up abtrack_hd__dcvs_xor2_1 target {{tt_025C_3v30 3.3 25}}
    } -returnCodes error -result {abtrack_hd__dcvs_xor2_1, candidate made_up, target: no margin result}

    # Bounds of a candidate

    test sizing-8.1 {a source margin of 1.45 misses the 1.5 bound} -body {
        verdict {2 2 2 2 2 2 1.45 2} {2 2 2 2 2}
    } -result {0 {{source margin 1.45}}}

    test sizing-8.2 {a source margin of 1.55 meets the 1.5 bound} -body {
        verdict {2 2 2 2 2 2 1.55 2} {2 2 2 2 2}
    } -result {1 {}}

    test sizing-8.3 {a target margin of 1.45 misses the 1.5 bound} -body {
        verdict {2 2 2 2 2 2 2 2} {2 1.45 2 2 2}
    } -result {0 {{target margin 1.45}}}

    test sizing-8.4 {a target margin of 1.55 meets the 1.5 bound} -body {
        verdict {2 2 2 2 2 2 2 2} {2 1.55 2 2 2}
    } -result {1 {}}

    test sizing-8.5 {margins of exactly 1.5 meet the bound} -body {
        verdict {2 1.5 2 2 2 2 2 2} {2 2 1.5 2 2}
    } -result {1 {}}

    test sizing-8.6 {the target margin at tt 3.3 V is not judged} -body {
        verdict {2 2 2 2 2 2 2 2} {2 2 2 2 1.25}
    } -result {1 {}}

    test sizing-8.7 {a worst arc of 320 ps meets the xor2 bound and 321 ps misses it} -body {
        list [verdict {2 2 2 2 2 2 2 2} {2 2 2 2 2} 320e-12] [verdict {2 2 2 2 2 2 2 2} {2 2 2 2 2} 321e-12]
    } -result {{1 {}} {0 {{delay 321 ps over 320 ps}}}}

    test sizing-8.8 {two extra sites meet the bound and three miss it} -body {
        list [verdict {2 2 2 2 2 2 2 2} {2 2 2 2 2} 300e-12 2] [verdict {2 2 2 2 2 2 2 2} {2 2 2 2 2} 300e-12 3]
    } -result {{1 {}} {0 {{3 extra sites}}}}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::sizingTest
