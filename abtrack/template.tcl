# Row template loader

namespace eval ::abtrack::template {
    namespace export load get

    # A template file is comment lines and one dict literal, read as data and
    # never evaluated. Lengths are in um and y is measured from the cell's
    # bottom edge. Each required key path has one of these kinds.
    #   name    one word of letters, digits and underscores
    #   number  a plain decimal
    #   range   a rising pair of numbers, bottom then top
    #   ranges  a dict of ranges, one for each layer
    # The nwell overhang lies past the left and right edges. The diffusion
    # margin applies at the left and right edges, the poly margin at every edge.
    variable required {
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
}

proc ::abtrack::template::load {path} {
    variable required

    # Read the file
    if {![file isfile $path]} {
        error "$path: no such template file"
    }
    if {[catch {open $path r} channel]} {
        error "$path: cannot read the template: $channel"
    }
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel

    # Drop comment lines
    set body {}
    foreach line [split $text \n] {
        if {![regexp {^\s*#} $line]} {
            append body $line \n
        }
    }

    # Check each required key
    set template [Dictionary $path "the template body" $body]
    foreach {keys kind} $required {
        set value [Lookup $path $template $keys]
        switch -- $kind {
            name   { Name $path $keys $value }
            number { Number $path $keys $value }
            range  { Range $path $keys $value }
            ranges {
                set layers [Dictionary $path "key \"$keys\"" $value]
                dict for {layer span} $layers {
                    Range $path [list {*}$keys $layer] $span
                }
            }
            default {
                error "required key \"$keys\" has an unknown kind \"$kind\""
            }
        }
    }
    return $template
}

proc ::abtrack::template::get {template key args} {
    set keys [list $key {*}$args]
    if {![dict exists $template {*}$keys]} {
        error "template has no key \"$keys\""
    }
    return [dict get $template {*}$keys]
}

# Check that a value is a dict with unique keys
proc ::abtrack::template::Dictionary {path subject value} {
    if {[catch {llength $value} count]} {
        error "$path: $subject is not a dict ($count)"
    }
    if {$count % 2} {
        error "$path: $subject is not a dict (odd number of words)"
    }

    # Reject repeated keys, which a dict would otherwise resolve silently to the last one.
    set seen [dict create]
    foreach {key -} $value {
        if {[dict exists $seen $key]} {
            error "$path: $subject repeats the key \"$key\""
        }
        dict set seen $key 1
    }
    return $value
}

# Walk a key path
proc ::abtrack::template::Lookup {path template keys} {
    set value $template
    set walked {}
    foreach key $keys {
        if {[llength $walked] > 0} {
            set value [Dictionary $path "key \"$walked\"" $value]
        }
        lappend walked $key
        if {![dict exists $value $key]} {
            error "$path: missing key \"$walked\""
        }
        set value [dict get $value $key]
    }
    return $value
}

proc ::abtrack::template::Name {path keys value} {
    if {![regexp {^[A-Za-z0-9_]+$} $value]} {
        error "$path: key \"$keys\" is not a name: \"$value\""
    }
}

# Accept plain decimals only, since string is double also takes hex, Inf and NaN.
proc ::abtrack::template::Number {path keys value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$path: key \"$keys\" is not a number: \"$value\""
    }
}

proc ::abtrack::template::Range {path keys value} {
    if {[catch {llength $value} count] || $count != 2} {
        error "$path: key \"$keys\" is not a pair of numbers: \"$value\""
    }
    lassign $value bottom top
    Number $path $keys $bottom
    Number $path $keys $top
    if {$bottom >= $top} {
        error "$path: key \"$keys\" does not rise: \"$value\""
    }
}
