# Renlo compensation core layout

# Block origins: comp at the bottom left, gain2 beside it under CF's reach, the OTA above comp
# CF overhangs gain2's lower rows, which use no metal above metal2 there. Gain2 is raised by the
# height of comp's bleeder row, so that CF and the middle channel keep their place on its rows.
set channel 8.0
set raise 18.8
set origin [dict create xcomp [list renlo_comp 0 $channel] \
    xgain2 [list renlo_gain2 118.4 [expr {$channel + $raise}]] \
    xota [list renlo_ota 0 [expr {$channel + $raise + 63.8}]]]

# Bottom channel tracks on metal3, quiet nets nearest the blocks and VSS between them and VG and VIN
set bottom {v1 {7.0 0.5} pb {6.0 0.5} nb {5.0 0.5} vss {3.8 1.0} vg {2.5 0.8} vin {1.2 1.0}}

# Middle channel tracks between comp and the OTA, V1 nearest comp's V1 bar
set base [expr {$channel + $raise}]
set middle [dict create v1 [list [expr {$base + 58.8}] 0.5] nb [list [expr {$base + 59.8}] 0.5] \
    vss [list [expr {$base + 61.0}] 0.8] vin [list [expr {$base + 62.3}] 0.8]]

# Pins of the drawn blocks, as their scripts noted them
foreach {instance cell} {xota renlo_ota xgain2 renlo_gain2 xcomp renlo_comp} {
    set pins_of($instance) $pin_x($cell)
}

begin renlo_core

# Place the blocks
dict for {instance entry} $origin {
    lassign $entry cell x y
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
    select clear
}

# Pin x in the core
proc at {instance net} {
    global origin pins_of
    expr {[lindex [dict get $origin $instance] 1] + [dict get $pins_of($instance) $net]}
}

# Drop a block pin on metal2 to a track, with a via2 array there
proc tap {instance net y from {size 0}} {
    set x [at $instance $net]
    route metal2 [expr {max(0.5, $size)}] $x $y $x $from
    via 2 $x $y $size $size
}

puts "renlo_core: bottom channel"

# Join comp and gain2 along the bottom channel
set tap_size {vss 1.0 vin 1.0 vg 0.8}
dict for {net track} $bottom {
    lassign $track y width
    set size [expr {[dict exists $tap_size $net] ? [dict get $tap_size $net] : 0}]
    set left [at xcomp $net]
    set right [at xgain2 $net]
    route metal3 $width $left $y $right $y
    tap xcomp $net $y $channel $size
    tap xgain2 $net $y $base $size
}

# Ports on the bottom edge, under comp's pins
foreach net {vin vss v1 vg nb pb bl cq vsns} {
    set x [at xcomp $net]
    set width [expr {$net in {vin vss} ? 1.0 : 0.5}]
    route metal2 $width $x [expr {$width / 2.0}] $x $channel
    pin [string toupper $net] metal2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] 1.0
}

puts "renlo_core: middle channel"

# Join the OTA to gain2's spines along the middle channel
set ota_bottom [lindex [dict get $origin xota] 2]
dict for {net track} $middle {
    lassign $track y width
    set size [expr {$width >= 0.8 ? 0.6 : 0}]
    set left [at xota $net]
    set right [at xgain2 $net]
    route metal3 $width $left $y $right $y
    tap xota $net $y $ota_bottom $size
    via 2 $right $y
}

# Label REF and FB on the OTA's own pins
foreach net {ref fb} {
    set x [at xota $net]
    pin [string toupper $net] metal2 [expr {$x - 0.3}] $ota_bottom [expr {$x + 0.3}] [expr {$ota_bottom + 1.0}]
}

# Fix the core outline
set right 0
set top 0
foreach instance {xcomp xgain2 xota} {
    lassign [bounds $instance] - - x2 y2
    set right [expr {max($right, $x2)}]
    set top [expr {max($top, $y2)}]
}
outline 0 0 $right $top
puts "renlo_core: $right x $top um"
