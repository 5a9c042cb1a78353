# Renlo stage 2 layout

load renlo_gain2 -force

# Device sizes, as in the schematic (W and L in um)
set gain2_sizes {
    m7    60    1    3
    m8    25    1    1
    m9    100   1    4
    m10   80    0.5  8
    mfix  80    4    4
    mpb   8     4    1
    mnb   2     4    1
    mgp1  0.42  20   1
    mgp2  0.42  20   1
    mgp3  0.42  20   1
    mgp4  0.42  20   1
    mgn   2     4    1
    mgn2  2     1    1
    mgp5  0.42  8    1
    mgu   2     1    1
    mgv   4     0.5  1
    cgu   7     7    1
    cdb   12    12   1
}

# Place a 5 V device with the lower-left corner of its diffusion at (x, y)
proc gain2_device {name type width length fingers x y} {
    global gain2_shape
    place $name ${type}_g5v0d10v5 $x $y w $width l $length nf $fingers guard 0
    lassign [bounds $name] left bottom right top
    set dx [expr {($right - $left - [gain2_span $length $fingers]) / 2}]
    set dy [expr {($top - $bottom - $width) / 2}]
    select cell $name
    move [expr {-$dx}]um [expr {-$dy}]um
    select clear
    set gain2_shape($name) [list $x $y $width $length $fingers $type]
}

# Diffusion length for a finger count
proc gain2_span {length fingers} {
    expr {$fingers * ($length + 0.29) + 0.29}
}

# Diffusion edges
proc gain2_left {name} {
    lindex $::gain2_shape($name) 0
}

proc gain2_right {name} {
    lassign $::gain2_shape($name) x y width length fingers
    expr {$x + [gain2_span $length $fingers]}
}

proc gain2_bottom {name} {
    lindex $::gain2_shape($name) 1
}

proc gain2_top {name} {
    lassign $::gain2_shape($name) x y width
    expr {$y + $width}
}

# Centre of source or drain strip k
proc gain2_strip {name k} {
    lassign $::gain2_shape($name) x y width length
    expr {$x + 0.145 + $k * ($length + 0.29)}
}

# Gate pad of finger k, as x1 x2
proc gain2_pad {name k} {
    lassign $::gain2_shape($name) x y width length
    set x1 [expr {$x + 0.31 + $k * ($length + 0.29)}]
    list $x1 [expr {$x1 + $length - 0.04}]
}

# Gate rail above or below a device, as y1 y2
# The generator sets its gate pads 0.16 um off an nfet's diffusion and 0.205 um off a pfet's, so the rail starts there.
proc gain2_rail {name side} {
    lassign $::gain2_shape($name) x y width length fingers type
    set gap [expr {$type eq "nfet" ? 0.16 : 0.205}]
    if {$side eq "top"} {
        set y1 [expr {$y + $width + $gap}]
        return [list $y1 [expr {$y1 + 0.34}]]
    }
    set y2 [expr {$y - $gap}]
    list [expr {$y2 - 0.34}] $y2
}

# Join gate pads from one device to another
proc gain2_gates {side first {last {}}} {
    if {$last eq ""} {
        set last $first
    }
    lassign [gain2_rail $first $side] y1 y2
    set end [expr {[lindex $::gain2_shape($last) 4] - 1}]
    rect metal1 [lindex [gain2_pad $first 0] 0] $y1 [lindex [gain2_pad $last $end] 1] $y2
}

# Run strip k into the gate rail
proc gain2_bridge {name k side} {
    lassign [gain2_rail $name $side] y1 y2
    set x [gain2_strip $name $k]
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.115}] [expr {[gain2_top $name] - 0.3}] [expr {$x + 0.115}] $y2
    } else {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] [expr {[gain2_bottom $name] + 0.3}]
    }
}

# Tie a dummy's gate to its outer strip
proc gain2_dummy {name k side} {
    gain2_bridge $name $k $side
    lassign [gain2_rail $name $side] y1 y2
    set x [gain2_strip $name $k]
    lassign [gain2_pad $name 0] x1 x2
    rect metal1 [expr {min($x - 0.115, $x1)}] $y1 [expr {max($x + 0.115, $x2)}] $y2
}

# Place via1 from y1 to y2
proc gain2_via {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}

# Place via1 on strips
proc gain2_vias {name strips y1 y2} {
    foreach k $strips {
        gain2_via [gain2_strip $name $k] $y1 $y2
    }
}

# List the odd or even strips
proc gain2_every {name parity} {
    set strips {}
    for {set k 0} {$k <= [lindex $::gain2_shape($name) 4]} {incr k} {
        if {$k % 2 == $parity} {
            lappend strips $k
        }
    }
    return $strips
}

# Run metal1 from x1 into strip k
proc gain2_jog {name k x1} {
    set x [gain2_strip $name $k]
    set y [gain2_bottom $name]
    set height [expr {[gain2_top $name] - $y}]
    set inset [expr {$height > 1 ? 0.2 : 0}]
    rect metal1 [expr {min($x1, $x - 0.115)}] [expr {$y + $inset}] \
        [expr {max($x1, $x + 0.115)}] [expr {$y + $height - $inset}]
}

# Draw a tap strip, with metal1 unless told
proc gain2_tap {type x1 y1 x2 y2 {metal 1}} {
    rect ${type}subdiff $x1 $y1 $x2 $y2
    rect ${type}subdiffcont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali $x1 $y1 $x2 $y2
    if {$metal} {
        rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
        rect metal1 $x1 $y1 $x2 $y2
    }
}

# Drop a bottom plate to metal2 at height y
proc gain2_floor {name y} {
    lassign [bounds $name] x1 y1 x2 y2
    set x [expr {$x2 - 1.1}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    return $x
}

# Bring a top plate out to metal2 above the capacitor
# The metal3 island keeps 1.40 um from the capacitor, since unrelated metal3 needs 1.34 um (capm.11).
proc gain2_plate {name} {
    lassign [bounds $name] x1 y1 x2 y2
    set x [expr {$x1 + 3.0}]
    set y [expr {$y2 + 1.2}]
    rect metal4 [expr {$x - 1.0}] [expr {$y2 - 0.5}] [expr {$x + 1.0}] [expr {$y + 0.7}]
    rect metal3 [expr {$x - 1.0}] $y [expr {$x + 1.0}] [expr {$y + 0.7}]
    rect via3 [expr {$x - 0.8}] [expr {$y + 0.15}] [expr {$x - 0.2}] [expr {$y + 0.55}]
    rect via2 [expr {$x + 0.3}] [expr {$y + 0.2}] [expr {$x + 0.6}] [expr {$y + 0.5}]
    list [expr {$x + 0.45}] [expr {$y + 0.35}]
}

# Draw the cell
proc gain2_draw {} {
    foreach {device width length fingers} $::gain2_sizes {
        set L($device) $length
        set NF($device) $fingers
        set finger($device) [expr {double($width) / $fingers}]
    }
    set edge 2.5
    set tap 0.41
    set row 5.0

    # Keep the PB lane clear of the guard chain's well
    set gp_left [expr {$edge + 0.74 + 2.0}]
    set gp_right [expr {$gp_left + [gain2_span $L(mgp1) $NF(mgp1)]}]
    set pb_least [expr {$gp_right + 1.2 + $tap + 0.33 + 1.7}]

    # Place the PMOS row: MFIX around MPB, MGV, M10 between dummies, M7, MGU
    set half [expr {$NF(mfix) / 2}]
    gain2_device xmfix_1 pfet $finger(mfix) $L(mfix) $half [expr {$edge + 0.74 + 1.5}] $row
    gain2_device xmpb pfet $finger(mpb) $L(mpb) $NF(mpb) [expr {[gain2_right xmfix_1] + 1.2}] $row
    gain2_device xmfix_2 pfet $finger(mfix) $L(mfix) [expr {$NF(mfix) - $half}] \
        [expr {[gain2_right xmpb] + 1.2}] $row
    set x [expr {max([gain2_right xmfix_2] + 1.5, 2 * $pb_least - [gain2_right xmfix_2])}]
    gain2_device xmgv pfet $finger(mgv) $L(mgv) $NF(mgv) $x $row
    set x [expr {[gain2_right xmgv] + 1.5}]
    set pitch [expr {$L(m10) + 0.29}]
    gain2_device xdummy3 pfet $finger(m10) $L(m10) 1 $x $row
    gain2_device xm10 pfet $finger(m10) $L(m10) $NF(m10) [expr {$x + $pitch}] $row
    gain2_device xdummy4 pfet $finger(m10) $L(m10) 1 [expr {$x + ($NF(m10) + 1) * $pitch}] $row
    gain2_device xm7 pfet $finger(m7) $L(m7) $NF(m7) [expr {[gain2_right xdummy4] + 1.5}] $row
    gain2_device xmgu pfet $finger(mgu) $L(mgu) $NF(mgu) [expr {[gain2_right xm7] + 1.2}] $row

    # Derive the lanes and levels
    set pb_lane [expr {([gain2_right xmfix_2] + [gain2_left xmgv]) / 2}]
    set vg_drop [expr {([gain2_right xmgv] + [gain2_left xdummy3]) / 2}]
    set n8_lane [expr {([gain2_right xdummy4] + [gain2_left xm7]) / 2}]
    lassign [gain2_pad xmgv 0] x1 x2
    set db_lane [expr {($x1 + $x2) / 2}]
    lassign [gain2_pad xmgu 0] x1 x2
    set db_right [expr {($x1 + $x2) / 2}]
    set row_top 0
    foreach name {xmfix_1 xmpb xmfix_2 xmgv xm10 xm7 xmgu} {
        set row_top [expr {max($row_top, [gain2_top $name])}]
    }
    set db_level [expr {$row_top + 0.9}]
    set ntap_y [expr {$row_top + 1.5}]
    set well_top [expr {$ntap_y + $tap + 0.33}]
    set ptap_y [expr {$well_top + 0.6}]
    set nwell_right [expr {[gain2_right xmgu] + 1.5 + $tap + 0.33}]
    set ring_left [expr {$pb_lane - 1.2}]
    set well_split [expr {$ring_left - 0.5}]
    set inner [expr {$edge + 0.33}]
    set ntap_right [expr {$nwell_right - 0.33 - $tap}]
    set ntap_split [expr {$well_split - 0.33 - $tap}]

    # Place the mirror over M7, with xm9_1's first gate pad above the N8 lane
    # The order is dummy, M9, M9, M8, M9, M9, dummy. M8's drain can share a strip with neither
    # M9 terminal, so the diffusion breaks after xm8.
    set pitch [expr {$L(m8) + 0.29}]
    set mirror [expr {$ptap_y + $tap + 1.3}]
    set x [expr {$n8_lane - $pitch - 0.29 - $L(m8) / 2.0}]
    set half [expr {$NF(m9) / 2}]
    gain2_device xdummy1 nfet $finger(m8) $L(m8) 1 $x $mirror
    gain2_device xm9_1 nfet $finger(m9) $L(m9) $half [expr {$x + $pitch}] $mirror
    gain2_device xm8 nfet $finger(m8) $L(m8) $NF(m8) [expr {$x + ($half + 1) * $pitch}] $mirror
    set x [expr {[gain2_right xm8] + 0.5}]
    gain2_device xm9_2 nfet $finger(m9) $L(m9) [expr {$NF(m9) - $half}] $x $mirror
    gain2_device xdummy2 nfet $finger(m8) $L(m8) 1 [expr {$x + ($NF(m9) - $half) * $pitch}] $mirror

    # Place the guard chain, one row per device
    set gp_base [expr {$ptap_y + $tap + 1.75}]
    set gp_pitch 2.5
    set level $gp_base
    foreach device {mgp5 mgp1 mgp2 mgp3 mgp4} {
        gain2_device x$device pfet $finger($device) $L($device) $NF($device) $gp_left $level
        set level [expr {$level + $gp_pitch}]
    }

    # Place the small NMOS column
    set x [expr {$db_lane + 0.5}]
    gain2_device xmgn2 nfet $finger(mgn2) $L(mgn2) $NF(mgn2) $x [expr {[gain2_bottom xmgp5] - 1.0}]
    gain2_device xmgn nfet $finger(mgn) $L(mgn) $NF(mgn) $x [expr {[gain2_bottom xmgp4] - 1.0}]
    gain2_device xmnb nfet $finger(mnb) $L(mnb) $NF(mnb) $x \
        [expr {([gain2_bottom xmgn2] + [gain2_bottom xmgn]) / 2}]

    # Place CGU above the GP4 drain
    set x [expr {[gain2_strip xmgp4 1] - $finger(cgu)}]
    place xcgu cap_mim_m3_1 $x [expr {[gain2_top xmgp4] + 2.6}] w $finger(cgu) l $L(cgu)
    set cap_top [lindex [bounds xcgu] 3]

    # Place CDB over M10 and M7, under the DB run
    place xcdb cap_mim_m3_1 0 0 w $finger(cdb) l $L(cdb)
    lassign [bounds xcdb] x1 y1 x2 y2
    select cell xcdb
    move [expr {$ntap_right - 0.3 - $x2}]um [expr {$db_level - 1.3 - $y2}]um
    select clear

    # Draw the wells
    set ring_top [expr {max([lindex [gain2_rail xm8 top] 1] + 0.8, $cap_top + 2.5)}]
    set cell_right [expr {$nwell_right + $edge}]
    set cell_top [expr {$ring_top + $tap + 0.33 + $edge}]
    rect nwell $edge $edge $nwell_right $well_top
    rect nwell $edge $edge $well_split [expr {$ring_top + $tap + 0.33}]

    # Tap the n-well on VIN
    # The segments that lanes cross stay on li.
    gain2_tap mvn $inner $inner [expr {$ntap_right + $tap}] [expr {$inner + $tap}] 0
    gain2_tap mvn $inner $inner [expr {$inner + $tap}] [expr {$ring_top + $tap}]
    gain2_tap mvn $inner $ring_top [expr {$ntap_split + $tap}] [expr {$ring_top + $tap}]
    gain2_tap mvn $ntap_split $ntap_y [expr {$ntap_split + $tap}] [expr {$ring_top + $tap}]
    gain2_tap mvn $ntap_split $ntap_y [expr {$ntap_right + $tap}] [expr {$ntap_y + $tap}] 0
    gain2_tap mvn $ntap_right $inner [expr {$ntap_right + $tap}] [expr {$ntap_y + $tap}]

    # Tap the substrate on VSS, with its lower side on li as well
    set ptap_right [expr {$nwell_right - $tap}]
    gain2_tap mvp $ring_left $ptap_y $nwell_right [expr {$ptap_y + $tap}] 0
    gain2_tap mvp $ring_left $ptap_y [expr {$ring_left + $tap}] [expr {$ring_top + $tap}]
    gain2_tap mvp $ring_left $ring_top $nwell_right [expr {$ring_top + $tap}]
    gain2_tap mvp $ptap_right $ptap_y $nwell_right [expr {$ring_top + $tap}]

    # Strap VIN and VG across the PMOS row
    set vin_y1 [expr {$row + 0.8}]
    set vin_y2 [expr {$row + 1.8}]
    set vg_y1 [expr {$row + 2.8}]
    set vg_y2 [expr {$row + 3.8}]
    # MFIX_2 is wired as the mirror image of MFIX_1, so that the halves match about MPB.
    set last [lindex $::gain2_shape(xmfix_2) 4]
    set mirrored [expr {$last % 2}]
    gain2_vias xmfix_1 [gain2_every xmfix_1 0] $vin_y1 $vin_y2
    gain2_vias xmfix_1 [gain2_every xmfix_1 1] $vg_y1 $vg_y2
    gain2_vias xmpb 1 $vin_y1 $vin_y2
    gain2_vias xmfix_2 [gain2_every xmfix_2 $mirrored] $vin_y1 $vin_y2
    gain2_vias xmfix_2 [gain2_every xmfix_2 [expr {1 - $mirrored}]] $vg_y1 $vg_y2
    gain2_vias xmgv 0 $vin_y1 $vin_y2
    gain2_vias xmgv 1 $vg_y1 $vg_y2
    gain2_vias xdummy3 0 $vin_y1 $vin_y2
    gain2_vias xm10 [gain2_every xm10 0] $vin_y1 $vin_y2
    gain2_vias xm10 [gain2_every xm10 1] $vg_y1 $vg_y2
    gain2_vias xdummy4 1 $vin_y1 $vin_y2
    gain2_vias xm7 [gain2_every xm7 0] $vin_y1 $vin_y2
    gain2_via [expr {$inner + $tap / 2}] $vin_y1 $vin_y2
    rect metal2 $inner $vin_y1 [expr {[gain2_strip xm7 [lindex [gain2_every xm7 0] end]] + 0.16}] $vin_y2
    rect metal2 [expr {[gain2_strip xmfix_1 1] - 0.16}] $vg_y1 \
        [expr {[gain2_strip xm10 [expr {$NF(m10) - 1}]] + 0.16}] $vg_y2

    # Wire the PB rail
    gain2_gates bottom xmfix_1 xmfix_2
    lassign [gain2_rail xmfix_1 bottom] pb_y1 pb_y2
    rect metal1 [lindex [gain2_pad xmfix_2 [expr {$last - 1}]] 0] $pb_y1 [expr {$pb_lane + 0.2}] $pb_y2
    gain2_bridge xmpb 0 bottom

    # Wire M10 as a diode
    gain2_gates top xm10
    foreach k [gain2_every xm10 1] {
        gain2_bridge xm10 $k top
    }

    # Tie the M10 dummies to VIN
    gain2_dummy xdummy3 0 top
    gain2_dummy xdummy4 1 top

    # Wire the MGV and MGU gates
    gain2_gates top xmgv
    gain2_gates top xmgu
    lassign [gain2_rail xmgv top] y1
    rect metal1 [expr {$db_lane - 0.15}] $y1 [expr {$db_lane + 0.15}] [expr {[gain2_bottom xmgn2] + 1.8}]
    lassign [gain2_rail xmgu top] y1
    rect metal1 [expr {$db_right - 0.15}] $y1 [expr {$db_right + 0.15}] [expr {$db_level + 0.5}]
    gain2_via $db_lane $db_level [expr {$db_level + 0.5}]
    gain2_via $db_right $db_level [expr {$db_level + 0.5}]
    rect metal2 [expr {$db_lane - 0.16}] $db_level [expr {$db_right + 0.16}] [expr {$db_level + 0.5}]

    # Tie the MGU source to the ring
    gain2_jog xmgu 1 [expr {$ntap_right + $tap}]

    # Wire V1 below the row
    set v1_x [expr {([lindex [gain2_pad xm7 0] 0] + [lindex [gain2_pad xm7 [expr {$NF(m7) - 1}]] 1]) / 2}]
    gain2_gates bottom xm7
    lassign [gain2_rail xm7 bottom] y1 y2
    gain2_via $v1_x $y1 $y2
    set x [gain2_strip xmgu 0]
    gain2_via $x [expr {$row + 0.5}] [expr {$row + 1.5}]
    rect metal2 [expr {$v1_x - 0.5}] 0 [expr {$v1_x + 0.5}] [expr {$y2 + 0.15}]
    rect metal2 [expr {$v1_x - 0.5}] [expr {$y1 - 0.15}] [expr {$x + 0.16}] [expr {$y2 + 0.15}]
    rect metal2 [expr {$x - 0.16}] [expr {$y1 - 0.15}] [expr {$x + 0.16}] [expr {$row + 1.5}]

    # Carry N8 up to the mirror
    set y1 [expr {[gain2_top xm7] - 4}]
    set y2 [expr {$y1 + 1}]
    gain2_vias xm7 [gain2_every xm7 1] $y1 $y2
    gain2_via $n8_lane $y1 $y2
    rect metal2 [expr {$n8_lane - 0.16}] $y1 [expr {[gain2_strip xm7 [lindex [gain2_every xm7 1] end]] + 0.16}] $y2
    gain2_gates bottom xm9_1 xm9_2
    gain2_bridge xm8 1 bottom
    lassign [gain2_rail xm8 bottom] n8_y1 n8_y2
    rect metal1 [expr {$n8_lane - 0.15}] $y1 [expr {$n8_lane + 0.15}] $n8_y2

    # Tie the mirror dummies to VSS
    gain2_dummy xdummy1 0 bottom
    gain2_dummy xdummy2 1 bottom

    # Strap VSS and VG across the mirror
    set vss_y1 [expr {$mirror + 1.0}]
    set vss_y2 [expr {$mirror + 2.0}]
    set vgm_y1 [expr {$mirror + 3.0}]
    set vgm_y2 [expr {$mirror + 4.0}]
    gain2_vias xdummy1 0 $vss_y1 $vss_y2
    gain2_vias xm9_1 [gain2_every xm9_1 0] $vss_y1 $vss_y2
    gain2_vias xm9_2 [gain2_every xm9_2 0] $vss_y1 $vss_y2
    gain2_vias xdummy2 1 $vss_y1 $vss_y2
    gain2_vias xm9_1 [gain2_every xm9_1 1] $vgm_y1 $vgm_y2
    gain2_vias xm9_2 [gain2_every xm9_2 1] $vgm_y1 $vgm_y2

    # Bring VG down to the M10 rail
    set vg_lane [expr {[gain2_left xdummy1] - 0.45}]
    gain2_via $vg_lane $vgm_y1 $vgm_y2
    rect metal2 [expr {$vg_lane - 0.16}] $vgm_y1 [expr {[gain2_strip xm9_2 1] + 0.16}] $vgm_y2
    lassign [gain2_rail xm10 top] y1
    rect metal1 [expr {$vg_lane - 0.15}] $y1 [expr {$vg_lane + 0.15}] $vgm_y2

    # Tie the column's sources to VSS
    set column [gain2_left xmgn2]
    set bar [expr {max([gain2_right xmgn2], [gain2_right xmnb], [gain2_right xmgn]) + 0.35}]
    foreach name {xmgn2 xmnb xmgn} {
        gain2_jog $name 1 [expr {$bar + 0.4}]
    }
    rect metal1 $bar [expr {[gain2_bottom xmgn2] + 0.2}] [expr {$bar + 0.4}] [expr {[gain2_top xmgn] - 0.2}]
    gain2_via [expr {$bar + 0.2}] $vss_y1 $vss_y2
    rect metal2 [expr {$bar + 0.04}] $vss_y1 $cell_right $vss_y2
    gain2_via [expr {$ptap_right + $tap / 2}] $vss_y1 $vss_y2

    # Join the MNB and MGN gates
    lassign [gain2_rail xmnb top] y1
    set y2 [lindex [gain2_rail xmgn bottom] 1]
    lassign [gain2_pad xmnb 0] x1 x2
    rect metal1 $x1 $y1 $x2 $y2

    # Run PB up to MNB
    rect metal1 [expr {$pb_lane - 0.2}] $pb_y1 [expr {$pb_lane + 0.2}] [expr {[gain2_bottom xmnb] + 1.8}]
    gain2_jog xmnb 0 [expr {$pb_lane - 0.2}]

    # Wire the DB drains
    gain2_jog xmgn2 0 [expr {$db_lane - 0.15}]
    set y1 [gain2_bottom xmgp5]
    set y2 [gain2_top xmgp5]
    gain2_via [gain2_strip xmgp5 1] $y1 $y2
    gain2_via $db_lane $y1 $y2
    rect metal2 [expr {[gain2_strip xmgp5 1] - 0.16}] $y1 [expr {$db_lane + 0.16}] $y2

    # Wire D
    set y1 [gain2_bottom xmgp4]
    set y2 [gain2_top xmgp4]
    set d_x [expr {$bar - 0.8}]
    gain2_via [gain2_strip xmgp4 1] $y1 $y2
    gain2_via [gain2_strip xmgn 0] $y1 $y2
    rect metal2 [expr {[gain2_strip xmgp4 1] - 0.16}] $y1 [expr {$d_x + 0.25}] $y2
    gain2_gates top xmgn2
    lassign [gain2_rail xmgn2 top] r1 r2
    rect metal1 [lindex [gain2_pad xmgn2 0] 0] $r1 [expr {$d_x + 0.3}] $r2
    gain2_via $d_x $r1 $r2
    rect metal2 [expr {$d_x - 0.25}] $r1 [expr {$d_x + 0.25}] $y2
    set y [expr {[lindex [bounds xcgu] 1] + 0.7}]
    set x [gain2_floor xcgu $y]
    rect metal2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y

    # Tie the CGU top plate to VIN
    lassign [gain2_plate xcgu] x y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ring_top + $tap}]
    gain2_via $x $ring_top [expr {$ring_top + $tap}]

    # Wire CDB
    gain2_plate xcdb
    set y [expr {[lindex [bounds xcdb] 1] + 2.0}]
    set x [gain2_floor xcdb $y]
    rect metal2 $x [expr {$y - 0.25}] $cell_right [expr {$y + 0.25}]

    # Wire the chain gates
    foreach device {mgp5 mgp1 mgp2 mgp3 mgp4} {
        gain2_gates top x$device
        lassign [gain2_rail x$device top] y1 y2
        gain2_via [expr {$gp_left + 1.25}] $y1 $y2
    }
    lassign [gain2_rail xmgp5 top] y1 y2
    gain2_via $pb_lane $y1 $y2
    rect metal2 [expr {$gp_left + 1.0}] $y1 [expr {$pb_lane + 0.16}] $y2
    lassign [gain2_rail xmgp1 top] y1
    set y2 [lindex [gain2_rail xmgp4 top] 1]
    rect metal2 [expr {$gp_left + 1.0}] $y1 [expr {$gp_left + 1.5}] $y2
    rect metal2 0 [expr {$y1 - 0.1}] [expr {$gp_left + 1.5}] [expr {$y1 + 0.4}]

    # Chain the guard devices
    gain2_jog xmgp5 0 $inner
    gain2_jog xmgp1 1 [expr {$ntap_split + $tap}]
    set left [expr {$gp_left - 0.6}]
    set right [expr {$gp_right + 0.6}]
    foreach {lower upper k x} [list xmgp1 xmgp2 0 $left xmgp2 xmgp3 1 $right xmgp3 xmgp4 0 $left] {
        gain2_jog $lower $k $x
        gain2_jog $upper $k $x
        rect metal1 [expr {$x - 0.2}] [gain2_bottom $lower] [expr {$x + 0.2}] [gain2_top $upper]
    }

    # Run NB round to the MGN gate
    lassign [gain2_pad xmgn 0] x1 x2
    set nb_x [expr {($x1 + $x2) / 2}]
    lassign [gain2_rail xmgn top] y1 y2
    gain2_gates top xmgn
    gain2_via $nb_x $y1 $y2
    rect metal2 0 [expr {$cell_top - 1.0}] [expr {$nb_x + 0.25}] $cell_top
    rect metal2 [expr {$nb_x - 0.25}] $y1 [expr {$nb_x + 0.25}] $cell_top
    rect metal2 0 0 1.0 $cell_top

    # Drop the other nets to the bottom edge
    rect metal2 4.0 0 5.0 $vin_y2
    lassign [gain2_rail xmpb bottom] y1 y2
    set x [expr {([gain2_left xmpb] + [gain2_right xmpb]) / 2}]
    gain2_via $x $y1 $y2
    rect metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $y2
    rect metal1 [expr {$vg_drop - 0.2}] 0.9 [expr {$vg_drop + 0.2}] $vg_y2
    gain2_via $vg_drop $vg_y1 $vg_y2
    gain2_via $vg_drop 0.9 1.5
    rect metal2 [expr {$vg_drop - 0.5}] 0 [expr {$vg_drop + 0.5}] 1.5
    rect metal2 [expr {$cell_right - 1.0}] 0 $cell_right $vss_y2

    # Label the ports
    pin NB metal2 0 0 1.0 1.0
    pin VIN metal2 4.0 0 5.0 1.0
    pin PB metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0
    pin VG metal2 [expr {$vg_drop - 0.5}] 0 [expr {$vg_drop + 0.5}] 1.0
    pin V1 metal2 [expr {$v1_x - 0.5}] 0 [expr {$v1_x + 0.5}] 1.0
    pin VSS metal2 [expr {$cell_right - 1.0}] 0 $cell_right 1.0
}

gain2_draw
