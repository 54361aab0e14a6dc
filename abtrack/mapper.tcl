# Device mapper

namespace eval ::abtrack::mapper {
    namespace export map_device map_devices kind

    # Kind of each source model
    variable kinds {
        sky130_fd_pr__nfet_01v8     nfet
        sky130_fd_pr__pfet_01v8_hvt pfet
        sky130_fd_pr__pfet_01v8     pfet
    }

    # Template keys that the mapper reads, with their kinds as the template
    # loader names them
    variable required {
        {devices nfet}     name
        {devices pfet}     name
        {devices length}   number
        {bands nfet}       range
        {bands pfet}       range
        {drive_ratio nfet} number
        {drive_ratio pfet} number
        least_width        number
        grid               number
    }

    # Slack of a comparison in grid steps. It sits far above the error of a
    # float product and far below one step.
    variable slack 1e-6
}

# Return the kind of a source model
proc ::abtrack::mapper::kind {name model} {
    variable kinds
    if {![dict exists $kinds $model]} {
        Fail MODEL "$name: model $model has no target device; the mapper takes [join [dict keys $kinds] {, }]"
    }
    return [dict get $kinds $model]
}

# Return one device mapped to the target template
proc ::abtrack::mapper::map_device {device template} {
    variable slack

    # Check the device
    if {[catch {dict size $device}]} {
        Fail KEY "device \"$device\" is not a dict"
    }
    foreach key {name model w l} {
        if {![dict exists $device $key]} {
            Fail KEY "device \"$device\" has no key \"$key\""
        }
    }
    set name [dict get $device name]
    set model [dict get $device model]
    set kind [kind $name $model]
    set width [Positive "$name: width" [dict get $device w]]
    set length [Positive "$name: length" [dict get $device l]]

    # Read the target's rules in grid steps
    set rules [Rules $template]
    set grid [dict get $rules grid]
    set floor [dict get $rules floor]
    set band [dict get $rules bands $kind]
    set ratio [dict get $rules ratios $kind]

    # Scale the width
    set scaled [expr {$width * $ratio / $grid}]
    set base [expr {max($length / $grid, [dict get $rules least_length])}]

    # Hold the floor by lengthening
    if {$scaled < $floor - $slack} {
        set stretched 1
        set widthSteps $floor

        # Round the stretched length up, because a length rounded down would leave the device
        # stronger than its scaled width, and a keeper so stretched would gain on its tree.
        set lengthSteps [expr {int(ceil($base * $floor / $scaled - $slack))}]
    } else {
        set stretched 0
        set widthSteps [Nearest $scaled]
        set lengthSteps [Nearest $base]
    }

    # Split into the fewest fingers
    set fingers [expr {($widthSteps + $band - 1) / $band}]

    # Round each finger to the nearest step, a half step down, and keep the least finger
    # count. The total then lies within half a step per finger of the mapped width, closer
    # than a total snapped down, and a finger never passes the band, which is whole steps.
    set finger [expr {(2 * $widthSteps + $fingers - 1) / (2 * $fingers)}]
    if {$finger < $floor} {
        Fail FINGER "$name: width [Micron $widthSteps $grid] um in the\
            [Micron $band $grid] um $kind band takes $fingers fingers of\
            [Micron $finger $grid] um, under the [Micron $floor $grid] um least width"
    }

    return [dict create name $name source_model $model \
        source_w [dict get $device w] source_l [dict get $device l] \
        model [dict get $rules targets $kind] \
        w [Micron [expr {$fingers * $finger}] $grid] l [Micron $lengthSteps $grid] \
        fingers $fingers finger [Micron $finger $grid] stretched $stretched]
}

# Return a list of devices mapped
proc ::abtrack::mapper::map_devices {devices template} {
    if {[catch {llength $devices}]} {
        Fail KEY "the devices \"$devices\" are not a list"
    }
    set result {}
    foreach device $devices {
        lappend result [map_device $device $template]
    }
    return $result
}

# Read the template's rules
# Return the grid in um and the least width, least length and band heights in
# whole grid steps.
proc ::abtrack::mapper::Rules {template} {
    variable required
    variable slack

    # Check each key
    foreach {keys kind} $required {
        set value [Lookup $template $keys]
        switch -- $kind {
            name {
                if {![regexp {^[A-Za-z0-9_]+$} $value]} {
                    Fail KEY "template key \"$keys\" is not a model name: \"$value\""
                }
            }
            number {
                Positive "template key \"$keys\"" $value
            }
            range {
                if {[catch {llength $value} count] || $count != 2} {
                    Fail BAND "template key \"$keys\" is not a pair of numbers: \"$value\""
                }
                lassign $value bottom top
                Number "template key \"$keys\"" $bottom
                Number "template key \"$keys\"" $top
                if {$top <= $bottom} {
                    Fail BAND "template key \"$keys\" does not rise: \"$value\""
                }
            }
        }
    }
    set grid [dict get $template grid]

    # Count the floor and least length in steps
    set floor [OnGrid least_width [dict get $template least_width] $grid]
    set leastLength [OnGrid "devices length" [dict get $template devices length] $grid]

    # Count each band's whole steps
    set bands {}
    set ratios {}
    set targets {}
    foreach kind {nfet pfet} {
        lassign [dict get $template bands $kind] bottom top
        set steps [expr {int(floor(($top - $bottom) / $grid + $slack))}]
        if {$steps < 1} {
            Fail BAND "template key \"bands $kind\" is narrower than one [Micron 1 $grid] um grid step:\
                \"[dict get $template bands $kind]\""
        }
        dict set bands $kind $steps
        dict set ratios $kind [dict get $template drive_ratio $kind]
        dict set targets $kind [dict get $template devices $kind]
    }
    return [dict create grid $grid floor $floor least_length $leastLength \
        bands $bands ratios $ratios targets $targets]
}

# Walk a key path of the template
proc ::abtrack::mapper::Lookup {template keys} {
    set value $template
    set walked {}
    foreach key $keys {
        if {[catch {dict size $value}]} {
            Fail KEY "template key \"$walked\" is not a dict"
        }
        lappend walked $key
        if {![dict exists $value $key]} {
            Fail KEY "template has no key \"$walked\""
        }
        set value [dict get $value $key]
    }
    return $value
}

# Accept plain decimals only, since string is double also takes hex, Inf and NaN.
proc ::abtrack::mapper::Number {subject value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        Fail NUMBER "$subject \"$value\" is not a number"
    }
    return $value
}

proc ::abtrack::mapper::Positive {subject value} {
    Number $subject $value
    if {!($value > 0)} {
        Fail NUMBER "$subject $value is not above zero"
    }
    if {!($value < Inf)} {
        Fail NUMBER "$subject $value is out of range"
    }
    return $value
}

# Count a length that must lie on the grid in steps
proc ::abtrack::mapper::OnGrid {keys value grid} {
    variable slack
    set steps [expr {$value / $grid}]
    set whole [expr {round($steps)}]
    if {abs($steps - $whole) > $slack} {
        Fail GRID "template key \"$keys\" $value is off the $grid um grid"
    }
    return $whole
}

# Round a count of steps to the nearest whole step, a half step up
proc ::abtrack::mapper::Nearest {steps} {
    variable slack
    return [expr {int(floor($steps + 0.5 + $slack))}]
}

# Give a count of steps in um
proc ::abtrack::mapper::Micron {steps grid} {
    return [format %.10g [expr {$steps * $grid}]]
}

# Raise an error with a code that names its cause
proc ::abtrack::mapper::Fail {code message} {
    return -code error -errorcode [list ABTRACK MAPPER $code] $message
}
