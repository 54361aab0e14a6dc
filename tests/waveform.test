# Input waveform tests

package require tcltest 2.5

namespace eval ::waveformTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config [file join $root signoff hd.toml]
    variable limits [file join $root signoff hd.limits.toml]
    variable netlist [file join $root build extracted abtrack_hd__inv_1.spice]
    foreach part {setup deck measure analyse} {
        source [file join $root char $part.tcl]
    }

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; it names the folder that holds sky130A"
    }

    # Point of the reference edge: the centre of the Liberty's grid, in s
    # and F, at the typical corner
    variable slew 0.1223e-9
    variable load 7.1e-15
    variable corner tt_025C_1v80

    # Shares at which the configured waveform ends, which the edge reaches
    # only slowly: its first point stands for 1% of the swing, its last for 99%
    variable ends {0.01 0.99}

    # The configured points are rounded to 0.01 slews
    variable tolerance 0.01

    set base /tmp
    if {[info exists ::env(TMPDIR)] && $::env(TMPDIR) ne ""} {
        set base $::env(TMPDIR)
    }
    variable scratch [file join $base abtrack-waveform-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "waveform: inv_1 edges in $scratch against the waveform of $config"

    # Simulate inv_1 on a straight ramp that rises at 1 ns and falls at 4 ns,
    # and return the table of its input and output
    proc simulate {} {
        variable scratch
        variable limits
        variable netlist
        variable slew
        variable load
        variable corner
        if {![file isfile $netlist]} {
            error "$netlist is missing; run signoff extract signoff/hd.toml"
        }
        set settings [dict get [::abtrack::setup::corners $limits] $corner]
        dict set settings name $corner
        set ramp [expr {$slew / 0.6}]
        set lines [list "* inv_1 edges, written by tests/waveform.test"]
        lappend lines {*}[::abtrack::deck::models [file join $::env(PDK_ROOT) sky130A] $settings]
        lappend lines ".temp [dict get $settings temp]" ".param vdd=[dict get $settings vdd]" \
            ".include $netlist" "vsupply supply 0 {vdd}" \
            [format "vin a 0 pwl(0 0 %.6g 0 %.6g {vdd} %.6g {vdd} %.6g 0)" \
                1e-9 [expr {1e-9 + $ramp}] 4e-9 [expr {4e-9 + $ramp}]] \
            "xinv a 0 0 supply supply y abtrack_hd__inv_1" \
            "cload y 0 [format %g $load]" \
            ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6" \
            ".control" "set wr_singlescale" "set wr_vecnames" \
            "tran 0.5p 7n 0 0.5p" "wrdata edges.txt v(a) v(y) v(supply)" "quit" ".endc" ".end"
        set channel [open [file join $scratch edges.sp] w]
        puts $channel [join $lines \n]
        close $channel
        set channel [open [file join $scratch .spiceinit] w]
        puts $channel [join {"set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"} \n]
        close $channel
        set here [pwd]
        cd $scratch
        try {
            exec env OMP_NUM_THREADS=1 ngspice -b edges.sp >& edges.log
        } finally {
            cd $here
        }
        ::abtrack::analyse::check_log [file join $scratch edges.log]
        return [::abtrack::measure::read_table [file join $scratch edges.txt] {v(a) v(y) v(supply)}]
    }

    # Return the times, in slews from the 50% point, at which one edge of a
    # waveform completes each share of its swing
    proc shape {times values vdd direction from to shares} {
        set at {}
        foreach share [concat 0.2 0.5 0.8 $shares] {
            set level [expr {$direction eq "rise" ? $share * $vdd : (1.0 - $share) * $vdd}]
            set crossing [::abtrack::measure::last_crossing $times $values $level $direction $from $to "share $share"]
            dict set at $share $crossing
        }
        set slew [expr {[dict get $at 0.8] - [dict get $at 0.2]}]
        return [lmap share $shares {expr {([dict get $at $share] - [dict get $at 0.5]) / $slew}}]
    }

    # Return the mean of the rising and falling output edges as waveform
    # points, in slews from the first point
    proc measured {table shares} {
        set times [::abtrack::measure::column $table time]
        set output [::abtrack::measure::column $table v(y)]
        set vdd [lindex [::abtrack::measure::column $table v(supply)] 0]
        set falling [shape $times $output $vdd fall 1e-9 4e-9 $shares]
        set rising [shape $times $output $vdd rise 4e-9 7e-9 $shares]
        set means [lmap fall $falling rise $rising {expr {0.5 * ($fall + $rise)}}]
        set first [lindex $means 0]
        return [lmap mean $means {expr {$mean - $first}}]
    }

    # Return the shares at which to measure each configured point
    proc shares {waveform} {
        variable ends
        set result [lmap point $waveform {lindex $point 1}]
        return [lreplace [lreplace $result end end [lindex $ends 1]] 0 0 [lindex $ends 0]]
    }

    # Return the points that differ from the measurement by more than the
    # tolerance
    proc compare {waveform times} {
        variable tolerance
        set problems {}
        foreach point $waveform time $times {
            lassign $point configured share
            if {abs($configured - $time) > $tolerance + 1e-9} {
                lappend problems [format "share %s at %.3f slews, measured %.3f" $share $configured $time]
            }
        }
        return $problems
    }

    variable table [simulate]
    variable waveform [::abtrack::setup::waveform $config]

    test waveform-1.1 {each point of the configured waveform is the mean inv_1 edge within 0.01 slews} -body {
        variable table
        variable waveform
        compare $waveform [measured $table [shares $waveform]]
    } -result {}

    test waveform-1.2 {the measured 20% and 80% points lie one slew apart} -body {
        variable table
        lassign [measured $table {0.2 0.8}] first second
        format %.6f [expr {$second - $first}]
    } -result 1.000000

    test waveform-1.3 {a configured point 0.02 slews off the measurement is found} -body {
        variable table
        variable waveform
        set moved [lreplace $waveform 4 4 [list [expr {[lindex $waveform 4 0] + 0.02}] 0.5]]
        llength [compare $moved [measured $table [shares $moved]]]
    } -result 1

    test waveform-1.4 {the input ramp of the reference is straight} -body {
        variable table
        set times [::abtrack::measure::column $table time]
        set input [::abtrack::measure::column $table v(a)]
        set vdd [lindex [::abtrack::measure::column $table v(supply)] 0]
        lmap value [shape $times $input $vdd rise 0 2e-9 {0.01 0.99}] {format %.3f $value}
    } -result {-0.817 0.817}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::waveformTest
