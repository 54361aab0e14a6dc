# abtrack retargeter entry

namespace eval ::abtrack {
    # Least Magic revision
    variable least_revision 8.3.461

    # Seconds that magic --version may take
    variable version_seconds 60
}

# Read a revision as magic --version prints it
proc ::abtrack::parse_revision {text} {
    set revision [string trim $text]
    if {![regexp {^[0-9]+\.[0-9]+\.[0-9]+$} $revision]} {
        error "Magic version \"$text\" is not three dot-separated integers"
    }
    return $revision
}

proc ::abtrack::check_revision {revision} {
    variable least_revision

    set revision [parse_revision $revision]
    if {[package vcompare $revision $least_revision] < 0} {
        error "abtrack needs Magic $least_revision or later, and this Magic is $revision"
    }
    return $revision
}

# Find the program that prints the revision
# Inside Magic, info nameofexecutable names the interpreter that the magic launcher
# started from Magic's tcl folder, magicdnull with -dnull and magicexec with Tk.
# magic --version itself runs magicdnull --version, so magicdnull answers directly.
# magicexec loads Tk first and prints nothing without a display, so its neighbour
# magicdnull in the same folder answers for it.
proc ::abtrack::version_program {executable} {
    if {$executable eq ""} {
        error "the running program's executable is unknown, so the Magic revision cannot be read"
    }
    switch -- [file tail $executable] {
        magic - magicdnull {
            set program $executable
        }
        magicexec {
            set program [file join [file dirname $executable] magicdnull]
        }
        default {
            error "$executable is not Magic's launcher or one of its interpreters, so the Magic revision cannot be read"
        }
    }
    if {![file isfile $program] || ![file executable $program]} {
        error "cannot run $program to read the Magic revision: no such executable"
    }
    return $program
}

# Read the revision of a Magic executable
proc ::abtrack::magic_revision {{executable {}}} {
    variable version_seconds

    if {$executable eq ""} {
        set executable [info nameofexecutable]
    }
    set program [version_program $executable]

    # Close the query's input and bound its time, so that a program that waits at a prompt
    # or for a display cannot hold up the run. Take stderr along to show why a query failed.
    set status [catch {
        exec -- timeout $version_seconds $program --version < /dev/null 2>@1
    } output options]
    if {$status} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind eq "CHILDSTATUS" && $code == 124} {
            error "cannot run $program --version: no answer within $version_seconds s"
        }
        error "cannot run $program --version: $output"
    }
    if {[catch {parse_revision $output} message]} {
        error "$program --version: $message"
    }
    return [string trim $output]
}

# Stop on a Magic older than the least revision
proc ::abtrack::check_magic {{executable {}}} {
    variable least_revision

    set revision [check_revision [magic_revision $executable]]
    puts "abtrack: Magic $revision, least revision $least_revision"
    return $revision
}

# Check the running Magic
# Run the check only where Magic's own commands exist, so that tclsh can load these procs for tests.
if {[llength [info commands ::magic::tech]] > 0} {
    ::abtrack::check_magic
}
