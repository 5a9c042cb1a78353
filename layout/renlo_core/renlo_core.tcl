# Renlo compensation core layout

# Blocks, left to right, with their instance names
set blocks {xota renlo_ota xgain2 renlo_gain2 xcomp renlo_comp}
set block_gap 6.0

# Channel tracks, top to bottom, on metal3: net and width in um
# V1 runs at the bottom beside VSS, away from VG and VIN.
set tracks {VIN 2.0 VG 0.8 PB 0.6 NB 0.6 VSS 2.0 V1 0.6}
set track_space 0.8
set channel_margin 1.5

# Core ports, each on the block pin whose column runs down to the core's edge
set ports {VIN xgain2 VSS xota REF xota FB xota VSNS xcomp VG xgain2 NB xota}

set pin_width 1.0
set via_size 0.28
set via_pad 0.06

# Read a cell's outline, in um
proc core_outline {cell} {
    load $cell
    select top cell
    set bounds [box values]
    set scale [cif scale out]
    select clear
    return [lmap value $bounds {expr {round($value * $scale * 1000) / 1000.0}}]
}

# Read a cell's pins: name and x centre, for pins on its bottom edge
proc core_pins {cell} {
    load $cell
    set pins {}
    set scale [cif scale out]
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        set name [port $index name]
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        dict set pins $name [expr {round(($x1 + $x2) / 2.0 * $scale * 1000) / 1000.0}]
    }
    return $pins
}

# Measure the blocks before the core is loaded
set channel_height $channel_margin
foreach {net width} $tracks {
    set channel_height [expr {$channel_height + $width + $track_space}]
}
set channel_height [expr {$channel_height + $channel_margin}]

set x 0.0
set placed {}
foreach {instance cell} $blocks {
    lassign [core_outline $cell] left bottom right top
    dict set placed $instance [list $cell $x [expr {$right - $left}] [expr {$top - $bottom}] [core_pins $cell]]
    set x [expr {$x + $right - $left + $block_gap}]
}
set core_width [expr {$x - $block_gap}]

load renlo_core -force

# Place the blocks on the channel
foreach {instance cell} $blocks {
    lassign [dict get $placed $instance] cell x
    box ${x}um ${channel_height}um ${x}um ${channel_height}um
    getcell $cell
    identify $instance
    select clear
}

# Lay the tracks, first track nearest the blocks
set y [expr {$channel_height - $channel_margin}]
set track_y {}
foreach {net width} $tracks {
    set y [expr {$y - $width}]
    dict set track_y $net [list $y [expr {$y + $width}]]
    rect metal3 0 $y $core_width [expr {$y + $width}]
    set y [expr {$y - $track_space}]
}

# Drop each block pin to its track, or to the core's edge for a port
foreach {instance cell} $blocks {
    lassign [dict get $placed $instance] cell x width height pins
    dict for {net centre} $pins {
        set column [expr {$x + $centre}]
        set left [expr {$column - $pin_width / 2.0}]
        set right [expr {$column + $pin_width / 2.0}]
        set port_here [expr {[dict exists $ports $net] && [dict get $ports $net] eq $instance}]
        if {[dict exists $track_y $net]} {
            lassign [dict get $track_y $net] low high
            set bottom [expr {$port_here ? 0.0 : $low}]
            rect metal2 $left $bottom $right $channel_height
            set middle [expr {($low + $high) / 2.0}]
            set half [expr {$via_size / 2.0}]
            rect via2 [expr {$column - $half}] [expr {$middle - $half}] [expr {$column + $half}] [expr {$middle + $half}]
        } elseif {$port_here} {
            rect metal2 $left 0 $right $channel_height
        } else {
            error "renlo_core: pin $net of $instance has neither a track nor a core port"
        }
        if {$port_here} {
            pin $net metal2 $left 0 $right $pin_width
        }
    }
}

# Fix the core outline
set top 0.0
dict for {instance entry} $placed {
    set top [expr {max($top, $channel_height + [lindex $entry 3])}]
}
set saved_units [units]
units lambda
box 0 0 ${core_width}um ${top}um
property FIXED_BBOX [box values]
units $saved_units
select clear
puts "renlo_core: $core_width x $top um"
