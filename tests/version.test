# Magic version check tests

package require tcltest 2.5

namespace eval ::versionTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable entry [file join $root abtrack abtrack.tcl]

    # Magic on the chip machine
    variable installed 8.3.629

    source $entry

    # Make a scratch folder for fake programs and the Magic run
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable scratch [file join $base abtrack-version-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "version: check [file join $root abtrack abtrack.tcl], scratch in $scratch"

    # Write an executable shell script in its own folder
    proc fake {folder name body} {
        variable scratch
        file mkdir [file join $scratch $folder]
        set path [file join $scratch $folder $name]
        set channel [open $path w]
        puts $channel "#!/bin/sh"
        puts $channel $body
        close $channel
        file attributes $path -permissions 0755
        return $path
    }

    # Revisions

    test version-1.1 {8.3.460 fails naming both revisions} -body {
        ::abtrack::check_revision 8.3.460
    } -returnCodes error -result "abtrack needs Magic 8.3.461 or later, and this Magic is 8.3.460"

    test version-1.2 {8.3.461 passes} -body {
        ::abtrack::check_revision 8.3.461
    } -result 8.3.461

    test version-1.3 {8.3.629 passes} -body {
        ::abtrack::check_revision 8.3.629
    } -result 8.3.629

    test version-1.4 {8.4.0 passes} -body {
        ::abtrack::check_revision 8.4.0
    } -result 8.4.0

    test version-1.5 {9.0.0 passes} -body {
        ::abtrack::check_revision 9.0.0
    } -result 9.0.0

    test version-1.6 {a revision with its line end passes} -body {
        ::abtrack::check_revision "8.3.629\n"
    } -result 8.3.629

    test version-1.7 {8.2.999 fails although its last number is larger} -body {
        ::abtrack::check_revision 8.2.999
    } -returnCodes error -result "abtrack needs Magic 8.3.461 or later, and this Magic is 8.2.999"

    test version-1.8 {the least revision is 8.3.461} -body {
        set ::abtrack::least_revision
    } -result 8.3.461

    # Garbled strings

    foreach {number text} {
        1 8.3
        2 8.3.x
        3 {}
        4 {magic 8.3.629 junk}
        5 8.3.629.1
        6 -8.3.629
        7 {8.3.629
8.3.461}
        8 { }
    } {
        test version-2.$number "\"[string map {\n \\n} $text]\" fails" -body {
            ::abtrack::check_revision $text
        } -returnCodes error -result "Magic version \"$text\" is not three dot-separated integers"
    }

    test version-2.9 {parse_revision alone rejects a garbled string} -body {
        ::abtrack::parse_revision "Version 8.3 revision 629"
    } -returnCodes error -result {Magic version "Version 8.3 revision 629" is not three dot-separated integers}

    # Executables

    test version-3.1 {a fake magic that prints 8.3.460 stops the check} -body {
        ::abtrack::check_magic [fake old magic {echo 8.3.460}]
    } -returnCodes error -result "abtrack needs Magic 8.3.461 or later, and this Magic is 8.3.460"

    test version-3.2 {a fake magic that prints 8.3.500 passes the check} -body {
        ::abtrack::check_magic [fake newer magic {echo 8.3.500}]
    } -output "abtrack: Magic 8.3.500, least revision 8.3.461\n" -result 8.3.500

    test version-3.3 {a magic that prints nothing fails} -body {
        set program [fake silent magic {exit 0}]
        ::abtrack::magic_revision $program
    } -returnCodes error -result "[file join $scratch silent magic] --version: Magic version \"\" is not three dot-separated integers"

    test version-3.4 {a magic that prints a sentence fails} -body {
        set program [fake wordy magic {echo "magic 8.3.629 junk"}]
        ::abtrack::magic_revision $program
    } -returnCodes error -result "[file join $scratch wordy magic] --version: Magic version \"magic 8.3.629 junk\" is not three dot-separated integers"

    test version-3.5 {a magic that exits with an error fails with its message} -body {
        set program [fake failing magic {echo "cannot start" >&2; exit 3}]
        ::abtrack::magic_revision $program
    } -returnCodes error -result "cannot run [file join $scratch failing magic] --version: cannot start\nchild process exited abnormally"

    test version-3.6 {a magic that is missing fails} -body {
        ::abtrack::magic_revision [file join $scratch absent magic]
    } -returnCodes error -result "cannot run [file join $scratch absent magic] to read the Magic revision: no such executable"

    test version-3.7 {a magic that is not executable fails} -body {
        set program [fake plain magic {echo 8.3.629}]
        file attributes $program -permissions 0644
        ::abtrack::magic_revision $program
    } -returnCodes error -result "cannot run [file join $scratch plain magic] to read the Magic revision: no such executable"

    test version-3.8 {tclsh is not Magic} -body {
        ::abtrack::magic_revision [info nameofexecutable]
    } -returnCodes error -result "[info nameofexecutable] is not Magic's launcher or one of its interpreters, so the Magic revision cannot be read"

    test version-3.9 {an empty executable name fails} -body {
        ::abtrack::version_program {}
    } -returnCodes error -result "the running program's executable is unknown, so the Magic revision cannot be read"

    test version-3.10 {magicexec is answered by magicdnull beside it} -body {
        fake tk magicexec {echo "no display"}
        fake tk magicdnull {echo 8.3.500}
        ::abtrack::magic_revision [file join $scratch tk magicexec]
    } -result 8.3.500

    test version-3.11 {magicdnull answers for itself} -body {
        ::abtrack::magic_revision [fake dnull magicdnull {echo 8.3.460}]
    } -result 8.3.460

    test version-3.12 {the installed launcher gives the installed revision} -body {
        set launcher [auto_execok magic]
        if {$launcher eq ""} {
            error "magic is not on PATH"
        }
        ::abtrack::magic_revision [lindex $launcher 0]
    } -result $installed

    test version-3.13 {a magic that does not answer in time fails} -setup {
        set seconds $::abtrack::version_seconds
        set ::abtrack::version_seconds 1
    } -body {
        set program [fake slow magic {sleep 10; echo 8.3.629}]
        ::abtrack::magic_revision $program
    } -cleanup {
        set ::abtrack::version_seconds $seconds
    } -returnCodes error -result "cannot run [file join $scratch slow magic] --version: no answer within 1 s"

    # Sourcing

    test version-4.1 {tclsh sources the entry file and runs no check} -body {
        set script [file join $scratch tclsh_source.tcl]
        set channel [open $script w]
        puts $channel [list source $entry]
        puts $channel {puts "procs [lsort [info commands ::abtrack::*_revision]]"}
        close $channel
        exec [info nameofexecutable] $script 2>@1
    } -result {procs ::abtrack::check_revision ::abtrack::magic_revision ::abtrack::parse_revision}

    # Magic

    # Run Magic headless with the kit's startup file and a private HOME, since Magic 8.3.629
    # crashes when HOME is unset. The check prints its line only when it ran and passed.
    test version-5.1 {sourcing inside Magic passes on the installed Magic} -body {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set"
        }
        set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        if {![file isfile $rcfile]} {
            error "$rcfile: no such Magic startup file"
        }
        set folder [file join $scratch magic_run]
        file mkdir [file join $folder home]
        set old [fake magic_old magic {echo 8.3.460}]

        set script [file join $folder version.tcl]
        set channel [open $script w]
        puts $channel [list source $entry]
        puts $channel "catch {::abtrack::check_magic [list $old]} message"
        puts $channel {puts "old magic: $message"}
        puts $channel {quit -noprompt}
        close $channel

        set here [pwd]
        cd $folder
        try {
            set output [exec -ignorestderr env HOME=[file join $folder home] \
                timeout 120 magic -dnull -noconsole -rcfile $rcfile $script < /dev/null]
        } finally {
            cd $here
        }
        lsearch -all -inline -regexp [split $output \n] {^(abtrack|old magic):}
    } -result [list \
        "abtrack: Magic $installed, least revision 8.3.461" \
        "old magic: abtrack needs Magic 8.3.461 or later, and this Magic is 8.3.460"]

    file delete -force $scratch
    cleanupTests
}
namespace delete ::versionTest
