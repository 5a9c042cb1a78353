# Renlo layout procs

# Draw a kit device with its lower-left corner at (x, y), in microns
proc place {name device x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    lassign [bounds $name] left bottom
    select cell $name
    move [expr {$x - $left}]um [expr {$y - $bottom}]um
    select clear
}

# Paint a rectangle, in microns
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a labelled port on a rectangle
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Report the bounding box of a placed instance, in microns
proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    set scale [cif scale out]
    return [lmap value $values {expr {round($value * $scale * 1000) / 1000.0}}]
}
