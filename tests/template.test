# Row template loader tests

package require tcltest 2.5

namespace eval ::templateTest {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable source [file join $root templates hd.tcl]
    variable cases [file join $root tests cases template]

    source [file join $root abtrack template.tcl]
    namespace import ::abtrack::template::load ::abtrack::template::get

    # Make a scratch folder for generated variants
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    variable scratch [file join $base abtrack-template-[pid]]
    file delete -force $scratch
    file mkdir $scratch

    puts "template: loader [file join $root abtrack template.tcl], cases in $scratch"

    proc committed {name} {
        variable cases
        return [file join $cases $name.tcl]
    }

    proc generated {name} {
        variable scratch
        return [file join $scratch $name.tcl]
    }

    # Write a generated case with its title line
    proc writeCase {name text} {
        set path [generated $name]
        set channel [open $path w]
        puts $channel "# Variant of templates/hd.tcl written by tests/template.test"
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    # Write hd.tcl after a script changes the dict in variable template
    proc variant {name script} {
        variable source
        set template [load $source]
        eval $script
        set text {}
        dict for {key value} $template {
            append text [list $key $value] \n
        }
        return [writeCase $name $text]
    }

    # Source template

    test template-1.1 {hd.tcl loads and gives the row height} -body {
        get [load $source] height
    } -result 2.72

    test template-1.2 {hd.tcl gives the unithd site width} -body {
        set template [load $source]
        list [get $template site name] [get $template site width]
    } -result {unithd 0.46}

    test template-1.3 {hd.tcl gives the implant bands} -body {
        dict keys [get [load $source] implants]
    } -result {nsdm psdm hvtp npc}

    test template-1.4 {other row values and extra keys load} -body {
        set path [variant other_row {
            dict set template height 4.07
            dict set template site name abtrack_hv_site
            dict set template implants {hvi {-0.19 4.26}}
            dict set template tracks 11
        }]
        set template [load $path]
        list [get $template height] [get $template site name] [get $template tracks]
    } -result {4.07 abtrack_hv_site 11}

    # Missing file and keys

    test template-2.1 {a missing file fails naming the file} -body {
        load [generated absent]
    } -returnCodes error -result "[generated absent]: no such template file"

    test template-2.2 {a missing top-level key fails naming the key} -body {
        load [variant no_pitch {dict unset template met1_pitch}]
    } -returnCodes error -result "[generated no_pitch]: missing key \"met1_pitch\""

    test template-2.3 {a missing nested key fails naming the key path} -body {
        load [variant no_site_width {dict unset template site width}]
    } -returnCodes error -result "[generated no_site_width]: missing key \"site width\""

    test template-2.4 {a file of comments alone fails on the first key} -body {
        load [writeCase comments_only "# nothing else\n"]
    } -returnCodes error -result "[generated comments_only]: missing key \"library\""

    # Garbled files

    test template-3.1 {an unbalanced brace fails} -body {
        load [committed unbalanced_brace]
    } -returnCodes error \
        -result "[committed unbalanced_brace]: the template body is not a dict (unmatched open brace in list)"

    test template-3.2 {an odd number of words fails} -body {
        load [committed odd_words]
    } -returnCodes error \
        -result "[committed odd_words]: the template body is not a dict (odd number of words)"

    test template-3.3 {a repeated top-level key fails} -body {
        load [committed repeated_key]
    } -returnCodes error \
        -result "[committed repeated_key]: the template body repeats the key \"height\""

    test template-3.4 {a nested value that is not a dict fails} -body {
        load [variant site_word {dict set template site unithd}]
    } -returnCodes error \
        -result "[generated site_word]: key \"site\" is not a dict (odd number of words)"

    test template-3.5 {a repeated nested key fails} -body {
        load [variant site_twice {dict set template site {name unithd width 0.46 width 0.48}}]
    } -returnCodes error \
        -result "[generated site_twice]: key \"site\" repeats the key \"width\""

    test template-3.6 {implants that are not a dict fail} -body {
        load [variant implants_word {dict set template implants nsdm}]
    } -returnCodes error \
        -result "[generated implants_word]: key \"implants\" is not a dict (odd number of words)"

    # Numbers, ranges and names

    test template-4.1 {a number with a unit fails} -body {
        load [variant height_unit {dict set template height 2.72um}]
    } -returnCodes error \
        -result "[generated height_unit]: key \"height\" is not a number: \"2.72um\""

    test template-4.2 {a hex number fails} -body {
        load [variant width_hex {dict set template site width 0x1}]
    } -returnCodes error \
        -result "[generated width_hex]: key \"site width\" is not a number: \"0x1\""

    test template-4.3 {NaN fails} -body {
        load [variant supply_nan {dict set template supply NaN}]
    } -returnCodes error \
        -result "[generated supply_nan]: key \"supply\" is not a number: \"NaN\""

    test template-4.4 {a word inside an implant range fails} -body {
        load [variant nsdm_word {dict set template implants nsdm {-0.19 top}}]
    } -returnCodes error \
        -result "[generated nsdm_word]: key \"implants nsdm\" is not a number: \"top\""

    test template-4.5 {a range of three numbers fails} -body {
        load [variant band_three {dict set template bands nfet {0.235 0.5 0.885}}]
    } -returnCodes error \
        -result "[generated band_three]: key \"bands nfet\" is not a pair of numbers: \"0.235 0.5 0.885\""

    test template-4.6 {a range whose ends are equal fails} -body {
        load [variant band_flat {dict set template bands pfet {1.485 1.485}}]
    } -returnCodes error \
        -result "[generated band_flat]: key \"bands pfet\" does not rise: \"1.485 1.485\""

    test template-4.7 {a range given top first fails} -body {
        load [variant nwell_down {dict set template nwell y {2.91 1.305}}]
    } -returnCodes error \
        -result "[generated nwell_down]: key \"nwell y\" does not rise: \"2.91 1.305\""

    test template-4.8 {a range that rises by 1 nm loads} -body {
        set path [variant band_step {dict set template bands pfet {1.485 1.486}}]
        get [load $path] bands pfet
    } -result {1.485 1.486}

    test template-4.9 {a name with a space fails} -body {
        load [variant model_space {dict set template devices nfet {nfet 01v8}}]
    } -returnCodes error \
        -result "[generated model_space]: key \"devices nfet\" is not a name: \"nfet 01v8\""

    test template-4.10 {a command in a value is read as text and never run} -body {
        set path [variant command_text {dict set template pin_layer {[set ::templateTestRan 1]}}]
        list [catch {load $path} message] $message [info exists ::templateTestRan]
    } -result [list 1 "[generated command_text]: key \"pin_layer\" is not a name: \"\[set ::templateTestRan 1\]\"" 0]

    test template-4.11 {an empty name fails} -body {
        load [variant library_empty {dict set template library {}}]
    } -returnCodes error \
        -result "[generated library_empty]: key \"library\" is not a name: \"\""

    test template-4.12 {Inf fails} -body {
        load [variant height_inf {dict set template height Inf}]
    } -returnCodes error \
        -result "[generated height_inf]: key \"height\" is not a number: \"Inf\""

    test template-4.13 {a negative Inf inside a range fails} -body {
        load [variant band_inf {dict set template bands nfet {-Inf 0.885}}]
    } -returnCodes error \
        -result "[generated band_inf]: key \"bands nfet\" is not a number: \"-Inf\""

    # Every required key
    # List the keys here, apart from the loader's own list, so that a key dropped from
    # the loader fails its test here. Each kind gets a value that passes the other kinds
    # where one exists: a name gets a decimal, a number gets a word, a range one number.
    variable keys {
        library              name
        height               number
        {site name}          name
        {site width}         number
        met1_pitch           number
        {li1_pitch x}        number
        {li1_pitch y}        number
        {rails layer}        name
        {rails width}        number
        {rails li1_width}    number
        {rails bottom}       name
        {rails top}          name
        pin_layer            name
        {nwell y}            range
        {nwell overhang}     number
        implants             ranges
        {devices nfet}       name
        {devices pfet}       name
        {devices length}     number
        supply               number
        {bands nfet}         range
        {bands pfet}         range
        {margins diffusion}  number
        {margins poly}       number
    }

    set number 0
    foreach {key kind} $keys {
        set name missing_[join $key _]
        test template-7.[incr number] "a template without \"$key\" fails" -body {
            load [variant $name [list dict unset template {*}$key]]
        } -returnCodes error -result "[generated $name]: missing key \"$key\""
    }

    set number 0
    foreach {key kind} $keys {
        set name wrong_[join $key _]
        switch -- $kind {
            name {
                set value 1.5
                set message "key \"$key\" is not a name: \"1.5\""
            }
            number {
                set value Inf
                set message "key \"$key\" is not a number: \"Inf\""
            }
            range {
                set value 1.5
                set message "key \"$key\" is not a pair of numbers: \"1.5\""
            }
            ranges {
                set value {nsdm 1.5}
                set message "key \"$key nsdm\" is not a pair of numbers: \"1.5\""
            }
        }
        test template-8.[incr number] "a $kind of the wrong form in \"$key\" fails" -body {
            load [variant $name [list dict set template {*}$key $value]]
        } -returnCodes error -result "[generated $name]: $message"
    }

    # Nested get

    test template-5.1 {get of a nested key that is not there fails} -body {
        get [load $source] site depth
    } -returnCodes error -result {template has no key "site depth"}

    test template-5.2 {get below a number fails} -body {
        get [load $source] height value
    } -returnCodes error -result {template has no key "height value"}

    test template-5.3 {get of a missing top-level key fails} -body {
        get [load $source] tracks
    } -returnCodes error -result {template has no key "tracks"}

    test template-5.4 {get without a key fails} -body {
        get [load $source]
    } -returnCodes error -match glob -result {wrong # args*}

    # Magic

    # Run Magic's own Tcl without Tk, since the retargeter runs there.
    test template-6.1 {the loader runs inside Magic} -body {
        set script [file join $scratch magic_load.tcl]
        set channel [open $script w]
        puts $channel [list source [file join $root abtrack template.tcl]]
        puts $channel "set template \[abtrack::template::load [list $source]\]"
        puts $channel {puts "template height [abtrack::template::get $template height]"}
        puts $channel {puts "template tk [llength [info commands tk]]"}
        puts $channel {quit -noprompt}
        close $channel
        set output [exec -ignorestderr timeout 120 magic -dnull -noconsole -norcfile $script < /dev/null]
        lsearch -all -inline -glob [split $output \n] {template *}
    } -result {{template height 2.72} {template tk 0}}

    file delete -force $scratch
    cleanupTests
}
namespace delete ::templateTest
