# Renlo layout procs

# Snap to the 5 nm grid
proc on_grid {value} {
    expr {round($value * 200.0) / 200.0}
}

# Paint a rectangle, in microns
proc rect {layer x1 y1 x2 y2} {
    set left [on_grid [expr {min($x1, $x2)}]]
    set right [on_grid [expr {max($x1, $x2)}]]
    set bottom [on_grid [expr {min($y1, $y2)}]]
    set top [on_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Start drawing a cell
proc begin {cell} {
    load $cell -force
    set ::drawing $cell
}

# Paint a labelled port on a rectangle and note its centre x for the level above
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    dict set ::pin_x($::drawing) [string tolower $name] [expr {($x1 + $x2) / 2.0}]
}

# Paint a Manhattan path through x y pairs
proc route {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Paint a via array of w by h um centred on (x, y), with its landing pads
# Magic fills a large contact with cuts at the kit's pitch.
proc via {level x y {w 0} {h 0}} {
    lassign [dict get {1 {via1 metal1 metal2 0.26 0.03 0.03} 2 {via2 metal2 metal3 0.28 0.05 0.03} \
        3 {via3 metal3 metal4 0.32 0.04 0.02}} $level] cut lower upper size lower_pad upper_pad
    set half_x [expr {max($w, $size) / 2.0}]
    set half_y [expr {max($h, $size) / 2.0}]
    foreach {layer pad} [list $lower $lower_pad $upper $upper_pad] {
        rect $layer [expr {$x - $half_x - $pad}] [expr {$y - $half_y - $pad}] \
            [expr {$x + $half_x + $pad}] [expr {$y + $half_y + $pad}]
    }
    rect $cut [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Read the bounding box of a placed instance, in microns
proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    set scale [cif scale out]
    return [lmap value $values {expr {round($value * $scale * 1000) / 1000.0}}]
}

# Draw a kit device with its lower-left corner at (x, y)
proc place {name device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [bounds $name] left bottom
    select cell $name
    move [on_grid [expr {$x - $left}]]um [on_grid [expr {$y - $bottom}]]um
    select clear
}

# Draw a transistor centred on (x, y), its guard ring metalled on both sides
# Every strip gets a via1 column and metal2, sources (even strips) in the lower band and drains in
# the upper one, and a metal2 bar joins each set out to the ring column on its own side.
proc mos {name device w l nf x y} {
    global mos_shape
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name w $w l $l nf $nf viagl 100 viagr 100
    centre $name $x $y
    set mos_shape($name) [list $x $y $w $l $nf [string match p* $device]]
    set inset [expr {min(0.17, ($w - 0.32) / 2.0)}]
    set low [expr {$y - $w / 2.0 + $inset}]
    set high [expr {$y + $w / 2.0 - $inset}]
    if {$nf == 1} {
        set source_top $high
        set drain_bottom $low
    } else {
        set band [expr {($w - 0.3) / 2.0}]
        set source_top [expr {$y - $w / 2.0 + $band}]
        set drain_bottom [expr {$y + $w / 2.0 - $band}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip $name $k]
        if {$k % 2} {
            via 1 $sx [expr {($drain_bottom + $high) / 2.0}] 0.26 [expr {$high - $drain_bottom - 0.06}]
        } else {
            via 1 $sx [expr {($low + $source_top) / 2.0}] 0.26 [expr {$source_top - $low - 0.06}]
        }
    }
    rect metal2 [expr {[ring $name left] - 0.13}] $low [expr {[strip $name [expr {$nf - $nf % 2}]] + 0.13}] $source_top
    rect metal2 [expr {[strip $name 1] - 0.13}] $drain_bottom [expr {[ring $name right] + 0.13}] $high
}

# Strip k's centre x
proc strip {name k} {
    lassign $::mos_shape($name) x y w l nf
    expr {$x - $nf * ($l + 0.29) / 2.0 + $k * ($l + 0.29)}
}

# Ring column centre x, left or right
proc ring {name side} {
    lassign $::mos_shape($name) x y w l nf
    set offset [expr {($nf * ($l + 0.29) + 0.29) / 2.0 + 0.525}]
    expr {$side eq "left" ? $x - $offset : $x + $offset}
}

# Source band (s), drain band (d) or gate rail (top, bottom) centre y
proc level {name which} {
    lassign $::mos_shape($name) x y w l nf pmos
    set gap [expr {$pmos ? 0.205 : 0.16}]
    set band [expr {$nf == 1 ? $w : ($w - 0.3) / 2.0}]
    switch $which {
        s      {expr {$y - $w / 2.0 + $band / 2.0}}
        d      {expr {$y + $w / 2.0 - $band / 2.0}}
        top    {expr {$y + $w / 2.0 + $gap + 0.115}}
        bottom {expr {$y - $w / 2.0 - $gap - 0.115}}
    }
}

# Band height of source or drain
proc band {name} {
    lassign $::mos_shape($name) x y w l nf
    expr {$nf == 1 ? $w : ($w - 0.3) / 2.0}
}

# Centre x of the first gate, where its via lands
proc gatex {name} {
    lassign $::mos_shape($name) x y w l
    expr {[strip $name 0] + ($l + 0.29) / 2.0}
}

# Join the gate pads on one side with metal1 and put a via1 on the first gate
# The rail is 0.26 um tall, grown away from the diffusion, so that it holds the via.
proc gate {name side} {
    lassign $::mos_shape($name) x y w l nf
    set rail [level $name $side]
    set inner [expr {$side eq "top" ? $rail - 0.115 : $rail + 0.115}]
    set outer [expr {$side eq "top" ? $inner + 0.26 : $inner - 0.26}]
    set middle [expr {($inner + $outer) / 2.0}]
    rect metal1 [expr {[strip $name 0] + 0.165}] $inner [expr {[strip $name $nf] - 0.165}] $outer
    via 1 [gatex $name] $middle
    return $middle
}

# Device half height to the edge of its cell
proc reach {name} {
    lassign $::mos_shape($name) x y w l nf pmos
    expr {$w / 2.0 + ($pmos ? 1.485 : 1.295)}
}

# Device half width to the edge of its cell
proc span {name} {
    lassign $::mos_shape($name) x y w l nf pmos
    expr {($nf * ($l + 0.29) + 0.29) / 2.0 + ($pmos ? 1.0 : 0.855)}
}

# Place a MIM capacitor centred on (x, y), mirrored if asked
# The bottom plate's metal4 tie lies on the right edge, or on the left when mirrored.
proc mim {name w l x y {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
    centre $name $x $y
}

# Move an instance so that its bounding box is centred on (x, y)
proc centre {name x y} {
    lassign [bounds $name] x1 y1 x2 y2
    select cell $name
    move [on_grid [expr {$x - ($x1 + $x2) / 2.0}]]um [on_grid [expr {$y - ($y1 + $y2) / 2.0}]]um
    select clear
}

# Top plate's metal4 box of a MIM capacitor
proc plate {name flip} {
    lassign [bounds $name] x1 y1 x2 y2
    if {$flip} {
        list [expr {$x1 + 1.855}] [expr {$y1 + 0.395}] [expr {$x2 - 0.395}] [expr {$y2 - 0.395}]
    } else {
        list [expr {$x1 + 0.395}] [expr {$y1 + 0.395}] [expr {$x2 - 1.855}] [expr {$y2 - 0.395}]
    }
}

# Fix a cell's outline
# FIXED_BBOX is read in lambda, not in the internal units that box values gives by default.
proc outline {x1 y1 x2 y2} {
    set saved [units]
    units lambda
    box ${x1}um ${y1}um ${x2}um ${y2}um
    property FIXED_BBOX [box values]
    units $saved
    select clear
}

# Place a row of transistors left to right from x, centred on y, gap um apart
# Each entry names an instance and its size key in the script's size table {device W L fingers units};
# an instance is one unit of W/units, drawn with the given fingers.
proc row {sizes x y gap args} {
    foreach {name key} $args {
        lassign [dict get $sizes $key] device w l fingers units
        set half [expr {($fingers * ($l + 0.29) + 0.29) / 2.0 + ([string match p* $device] ? 1.0 : 0.855)}]
        mos $name $device [expr {double($w) / $units / $fingers}] $l $fingers [on_grid [expr {$x + $half}]] $y
        set x [expr {$x + 2 * $half + $gap}]
    }
    return $x
}

# Run a terminal down or up on metal2 to a metal1 track at y, with a via there
# Leads of 0.6 um and more carry a via array as wide as themselves.
# Terminals: s and d at their ring columns, top and bottom at the gate rail via.
proc lead {name terminal y {width 0.4}} {
    set x [gatex $name]
    switch $terminal {
        s       {set x [ring $name left]; set from [level $name s]}
        d       {set x [ring $name right]; set from [level $name d]}
        top     {set from [expr {[level $name top] + 0.015 + max(0, $width / 2.0 - 0.16)}]}
        bottom  {set from [expr {[level $name bottom] - 0.015 - max(0, $width / 2.0 - 0.16)}]}
    }
    route metal2 $width $x $from $x $y
    set cut [expr {$width >= 0.6 ? $width + 0.06 : 0}]
    via 1 $x $y $cut $cut
    return $x
}

# Tie the source (left) or drain (right) bar to the ring column under it
proc tie {name side} {
    set which [expr {$side eq "left" ? "s" : "d"}]
    via 1 [ring $name $side] [level $name $which] 0.26 [expr {max(0.26, [band $name] - 0.06)}]
}

# Tie a dummy's terminals and gate to its ring
proc dummy {name} {
    tie $name left
    tie $name right
    set rail [level $name bottom]
    rect metal1 [expr {[ring $name left] - 0.115}] [expr {$rail + 0.115}] \
        [expr {[ring $name right] + 0.115}] [expr {$rail - 0.145}]
}

# Make a diode: join the gate rail's via to the source (s) or drain (d) bar on metal2
proc diode {name side terminal} {
    set x [gatex $name]
    set y [expr {$side eq "top" ? [level $name top] + 0.015 : [level $name bottom] - 0.015}]
    set column [ring $name [expr {$terminal eq "s" ? "left" : "right"}]]
    gate $name $side
    route metal2 0.32 $x $y $column $y $column [level $name $terminal]
}
