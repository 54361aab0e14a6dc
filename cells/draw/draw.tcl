# Cell drawing procedures

# Each cell script in this folder sources this file inside Magic, draws its
# cell in internal units of 5 nm, and saves it. Coordinates follow the
# sky130_fd_sc_hd row: 2.72 um high, 0.46 um sites, rails on li and met1.

namespace eval draw {
    variable height 544
    variable site 92
    variable cell ""
    variable width 0
    variable hints [dict create]
}

# Paint one rectangle
proc draw::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a contact square of 0.17 um with its lower left corner at x y
proc draw::contact {layer x y} {
    rect $layer $x $y [expr {$x + 34}] [expr {$y + 34}]
}

# Paint a gate finger across a diffusion with 0.13 um of poly end caps
proc draw::gate {device x y1 y2} {
    rect $device $x $y1 [expr {$x + 30}] $y2
    rect poly $x [expr {$y1 - 26}] [expr {$x + 30}] $y1
    rect poly $x $y2 [expr {$x + 30}] [expr {$y2 + 26}]
}

# Start a cell of a number of sites, with wells, rails and rail contacts
proc draw::start {name sites} {
    variable height
    variable site
    variable cell $name
    variable width [expr {$sites * $site}]
    variable hints [dict create]

    drc off

    # Unlock the kit's standard cell devices, which Magic does not paint
    # unless asked to
    tech unlock scnmos
    tech unlock scpmoshvt

    units internal
    snap internal
    cellname create $name
    load $name

    # Draw wells
    rect nwell -38 261 [expr {$width + 38}] 582
    rect pwell 20 20 [expr {$width - 20}] 176

    # Draw rails and their contacts
    rect locali 0 -17 $width 17
    rect locali 0 527 $width 561
    rect metal1 0 -48 $width 48
    rect metal1 0 496 $width 592
    for {set x 29} {$x < $width} {incr x $site} {
        contact viali $x -17
        contact viali $x 527
    }
}

# Label a port on a layer, with a sticky label of the kit's font size
proc draw::pin {name index layer x1 y1 x2 y2 class use {shape ""}} {
    box values $x1 $y1 $x2 $y2
    label $name FreeSans 25 0 0 0 center $layer

    # Run the port commands in the global namespace, because port make
    # fails with no message when it is called from a namespace
    uplevel #0 [list port make $index]
    uplevel #0 [list port class $class]
    uplevel #0 [list port use $use]
    if {$shape ne ""} {
        uplevel #0 [list port shape $shape]
    }

    select area labels
    setlabel sticky true
    select clear
}

# Name an inner net for extraction
proc draw::net {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    select area labels
    setlabel sticky true
    select clear
}

# Label the rails and wells as the four supply ports
# The well labels stay clear of the rail labels, because port make needs
# exactly one label under the box.
proc draw::supplies {first} {
    variable width
    pin VGND $first metal1 0 -48 $width 48 bidirectional ground abutment
    pin VNB [expr {$first + 1}] pwell 100 60 170 100 bidirectional ground
    pin VPB [expr {$first + 2}] nwell 100 300 170 340 bidirectional power
    pin VPWR [expr {$first + 3}] metal1 0 496 $width 592 bidirectional power abutment
}

# Add a rectangle to a mask hint beside the row's own band
proc draw::hint {mask x1 y1 x2 y2} {
    variable hints
    dict lappend hints $mask $x1 $y1 $x2 $y2
}

# Set the row cell properties and save the cell in a folder
proc draw::finish {folder} {
    variable cell
    variable width
    variable height

    property FIXED_BBOX "0 0 $width $height"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y R90"

    # Give the implant hints as separate numbers, because Magic keeps a
    # mask hint given as one string empty
    variable hints
    set bands [dict create NSDM [list 0 -38 $width 203] PSDM [list 0 271 $width 582] \
        HVTP [list 0 250 $width $height] NPC [list 0 195 $width 269]]
    dict for {mask band} $bands {
        set extra {}
        if {[dict exists $hints $mask]} {
            set extra [dict get $hints $mask]
        }
        property MASKHINTS_$mask {*}$band {*}$extra
    }

    # Save twice, by the bare cell name, because save with a path renames
    # the cell and Magic stamps the time of a modified cell on save. The
    # second save keeps the fixed stamp, so that every run writes the same
    # file.
    cd $folder
    save $cell
    cellname timestamp $cell 1700000000
    save $cell
}
