# Renlo compensation block

load renlo_comp -force

# List transistor sizes: generator, W, L, fingers
set comp_size [dict create \
    xmrazc  {pfet_g5v0d10v5  5     1     1} \
    xmr     {pfet_g5v0d10v5  5     1     1} \
    xmsen   {pfet_g5v0d10v5  1     0.5   1} \
    xmi0    {pfet_g5v0d10v5  10    4     1} \
    xmlv    {pfet_g5v0d10v5  15    1     1} \
    xmclp   {pfet_g5v0d10v5  2     4     1} \
    xmcld   {pfet_g5v0d10v5  0.5   4     1} \
    xmsd    {nfet_g5v0d10v5  4     2     1} \
    xmsm    {nfet_g5v0d10v5  4     2     1} \
    xmad    {nfet_g5v0d10v5  2     4     1} \
    xmam    {nfet_g5v0d10v5  2     4     1} \
    xmfl    {nfet_g5v0d10v5  1     20    1} \
    xmcl    {nfet_g5v0d10v5  8     2     1} \
]

# List capacitor sizes: Cm and Cq unit, CF, dummy strip width
set comp_unit {25 22.5}
set comp_cf {30 30}
set comp_strip 5

# Set RF: width, total length, segments (even)
set comp_rf {0.35 300 24}

# Set array gaps: columns, rows, dummy ring
set comp_colgap 3.0
set comp_rowgap 2.0
set comp_ringgap 2.0

# Set the channel beside the array
set comp_channel 5.0

# Set the bottom edge: pin height, array, lowest transistor
set comp_pin_h 1.2
set comp_array_y 2.0
set comp_base 5.0
set comp_tiergap 1.0

# Size the dummies like their pairs
foreach {dummy pair} {xdummy1 xmsd xdummy2 xmsd xdummy3 xmad xdummy4 xmad} {
    dict set comp_size $dummy [dict get $comp_size $pair]
}

proc comp_snap {value} {
    expr {round($value * 200) / 200.0}
}

proc comp_box {layer x1 y1 x2 y2} {
    rect $layer [comp_snap [expr {min($x1, $x2)}]] [comp_snap [expr {min($y1, $y2)}]] \
        [comp_snap [expr {max($x1, $x2)}]] [comp_snap [expr {max($y1, $y2)}]]
}

# Paint a Manhattan path through a list of points
proc comp_path {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        comp_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Match signal wires to the via1 pads so that short jogs leave no notch
proc comp_m1 {args} {comp_path metal1 0.32 $args}
proc comp_m2 {args} {comp_path metal2 0.32 $args}

# Paint a via and its landing pads
proc comp_via {via x y} {
    switch $via {
        via1 {set pads {metal1 0.32 metal2 0.32 via1 0.26}}
        via2 {set pads {metal2 0.38 metal3 0.34 via2 0.28}}
        via3 {set pads {metal3 0.40 metal4 0.36 via3 0.32}}
    }
    foreach {layer size} $pads {
        set half [expr {$size / 2.0}]
        comp_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# Drop from metal4 to metal2 on a metal3 island
proc comp_drop {x y} {
    comp_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    comp_via via3 $x $y
    comp_via via2 $x $y
}

# Move an instance's lower-left corner to (x, y)
proc comp_move {name x y} {
    lassign [bounds $name] left bottom
    select cell $name
    move [comp_snap [expr {$x - $left}]]um [comp_snap [expr {$y - $bottom}]]um
    select clear
}

proc comp_shift {names dx} {
    foreach name $names {
        lassign [bounds $name] x y
        comp_move $name [expr {$x + $dx}] $y
    }
}

proc comp_right {name} {lindex [bounds $name] 2}
proc comp_bottom {name} {lindex [bounds $name] 1}
proc comp_top {name} {lindex [bounds $name] 3}

# Draw a transistor from the table. Metal its guard ring on the columns
# only: with a row and a column both metalled, the generator's corner
# contacts break mcon.2.
proc comp_mos {name x y} {
    global comp_size
    lassign [dict get $comp_size $name] device width length fingers
    if {$fingers != 1} {
        error "renlo_comp: $name has $fingers fingers; the wiring is drawn for one"
    }
    place $name $device $x $y w $width l $length nf 1 guard 1 viagl 100 viagr 100
}

# Read a transistor's geometry from its bounds and the generator's offsets
proc comp_geometry {name} {
    global comp_size
    lassign [dict get $comp_size $name] device width length
    lassign [bounds $name] x1 y1 x2 y2
    set nmos [string match nfet* $device]
    dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] \
        width $width length $length \
        inset [expr {$nmos ? 0.325 : 0.475}] pad [expr {$nmos ? 0.275 : 0.32}]
}

# Find the left (0) or right (1) source/drain strip
proc comp_sd {name k} {
    set g [comp_geometry $name]
    set offset [expr {[dict get $g length] / 2.0 + 0.145}]
    expr {[dict get $g cx] + ($k ? $offset : -$offset)}
}

proc comp_gate {name} {
    dict get [comp_geometry $name] cx
}

proc comp_mid {name} {
    dict get [comp_geometry $name] cy
}

# Find the gate contact pad above or below the channel
proc comp_pad {name side} {
    set g [comp_geometry $name]
    set offset [expr {[dict get $g width] / 2.0 + [dict get $g pad]}]
    expr {[dict get $g cy] + ($side eq "top" ? $offset : -$offset)}
}

# Find the centre line of one side of the guard ring
proc comp_ring {name side} {
    set g [comp_geometry $name]
    set inset [dict get $g inset]
    switch $side {
        left   {expr {[dict get $g x1] + $inset}}
        right  {expr {[dict get $g x2] - $inset}}
        bottom {expr {[dict get $g y1] + $inset}}
        top    {expr {[dict get $g y2] - $inset}}
    }
}

# Tie strip k to the ring column beside it
proc comp_tie {name k} {
    set y [comp_mid $name]
    set side [expr {$k ? "right" : "left"}]
    comp_box metal1 [expr {[comp_sd $name $k] + ($k ? 0.115 : -0.115)}] [expr {$y - 0.15}] \
        [comp_ring $name $side] [expr {$y + 0.15}]
}

# Join strip k to a gate pad
proc comp_diode {name k side} {
    set g [comp_geometry $name]
    set xs [comp_sd $name $k]
    set half [expr {[dict get $g width] / 2.0 - 0.25}]
    set end [expr {[dict get $g cy] + ($side eq "top" ? $half : -$half)}]
    set pad [comp_pad $name $side]
    set far [expr {$side eq "top" ? $pad + 0.23 : $pad - 0.23}]
    comp_box metal1 [expr {$k ? $xs + 0.115 : $xs - 0.115}] $end [comp_gate $name] $far
}

# Tie a dummy transistor to its ring
proc comp_dummy {name} {
    comp_tie $name 0
    comp_tie $name 1
    set x [comp_gate $name]
    set y [comp_ring $name top]
    comp_box metal1 [expr {$x - 0.15}] [comp_pad $name top] [expr {$x + 0.15}] $y
    comp_box metal1 [comp_ring $name left] [expr {$y - 0.15}] [comp_ring $name right] [expr {$y + 0.15}]
}

# Place transistors in a row with their ring columns 0.7 um apart. A shared
# column would bring the HV n-implants of neighbouring NMOS closer than
# hvntm.2 allows.
proc comp_row {names x y} {
    foreach name $names {
        comp_mos $name $x $y
        set inset [dict get [comp_geometry $name] inset]
        set x [expr {[comp_right $name] - 2 * $inset + 0.7}]
    }
}

# Strap the facing ring columns along a row
proc comp_bridge {names} {
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        set y1 [expr {max([comp_ring $left bottom], [comp_ring $right bottom]) + 0.4}]
        set y2 [expr {min([comp_ring $left top], [comp_ring $right top]) - 0.4}]
        comp_box metal1 [comp_ring $left right] $y1 [comp_ring $right left] $y2
    }
}

# Find a MIM capacitor's top plate or dummy tie, plain or mirrored
set comp_flipped {}
proc comp_mim_part {name part} {
    global comp_flipped
    lassign [bounds $name] x1 y1 x2 y2
    if {$name in $comp_flipped} {
        switch $part {
            plate {list [expr {$x1 + 1.855}] [expr {$y1 + 0.395}] [expr {$x2 - 0.395}] [expr {$y2 - 0.395}]}
            tie   {list [expr {$x1 + 0.3}] [expr {$y1 + 0.5}] [expr {$x1 + 2.0}] [expr {$y2 - 0.5}]}
        }
    } else {
        switch $part {
            plate {list [expr {$x1 + 0.395}] [expr {$y1 + 0.395}] [expr {$x2 - 1.855}] [expr {$y2 - 0.395}]}
            tie   {list [expr {$x2 - 2.0}] [expr {$y1 + 0.5}] [expr {$x2 - 0.3}] [expr {$y2 - 0.5}]}
        }
    }
}

proc comp_plate_mid {name} {
    lassign [comp_mim_part $name plate] x1 y1 x2
    expr {($x1 + $x2) / 2.0}
}

# Place a MIM capacitor, mirrored if asked
proc comp_mim {name w l x y {flip 0}} {
    global comp_flipped
    place $name cap_mim_m3_1 $x $y w $w l $l
    if {$flip} {
        select cell $name
        sideways
        select clear
        comp_move $name $x $y
        lappend comp_flipped $name
    }
    return $name
}

# Place a dummy MIM capacitor with its plates tied
set comp_dummies 4
proc comp_mim_dummy {w l x y {flip 0}} {
    global comp_dummies
    set name xdummy[incr comp_dummies]
    comp_mim $name $w $l $x $y $flip
    comp_box metal4 {*}[comp_mim_part $name tie]
    return $name
}

# Draw a pin on the bottom edge
proc comp_pin {name x} {
    global comp_pin_h
    pin $name metal2 [comp_snap [expr {$x - 0.5}]] 0 [comp_snap [expr {$x + 0.5}]] $comp_pin_h
}

puts "renlo_comp: placing the capacitor array"
lassign $comp_unit unit_w unit_l
set y_pin [expr {$comp_pin_h / 2.0}]

# Measure the ring corner and the first unit
set corner [comp_mim_dummy $comp_strip $comp_strip 0 $comp_array_y]
lassign [bounds $corner] x_dl y_db strip_r strip_t
set strip_x [expr {$strip_r - $x_dl}]
set strip_y [expr {$strip_t - $y_db}]
set x_c0 [expr {$strip_r + $comp_colgap}]
set y_r0 [expr {$strip_t + $comp_ringgap}]
comp_mim xcm3 $unit_w $unit_l $x_c0 $y_r0 1
set unit_x [expr {[comp_right xcm3] - $x_c0}]
set unit_y [expr {[comp_top xcm3] - $y_r0}]

# Set out columns and rows
set c0_r [expr {$x_c0 + $unit_x}]
set x_c1 [expr {$c0_r + $comp_colgap}]
set c1_r [expr {$x_c1 + $unit_x}]
set x_dr [expr {$c1_r + $comp_colgap}]
set array_r [expr {$x_dr + $strip_x}]
set rows {}
for {set i 0} {$i < 4} {incr i} {
    lappend rows [expr {$y_r0 + $i * ($unit_y + $comp_rowgap)}]
}
lassign $rows y_r0 y_r1 y_r2 y_r3
set row_tops [lmap y $rows {expr {$y + $unit_y}}]
lassign $row_tops r0_t r1_t r2_t r3_t
set y_dt [expr {$r3_t + $comp_ringgap}]
set array_t [expr {$y_dt + $strip_y}]

# Place Cm in the outer rows and Cq in the middle rows, left column mirrored
foreach {left right} {xcm3 xcm4 xcq3 xcq4 xcq1 xcq2 xcm1 xcm2} y $rows {
    if {$left ne "xcm3"} {
        comp_mim $left $unit_w $unit_l $x_c0 $y 1
    }
    comp_mim $right $unit_w $unit_l $x_c1 $y
}

# Place the dummy ring, mirrored like the columns
foreach y [list $y_db $y_dt] {
    if {$y != $y_db} {
        comp_mim_dummy $comp_strip $comp_strip $x_dl $y
    }
    comp_mim_dummy $unit_w $comp_strip $x_c0 $y 1
    comp_mim_dummy $unit_w $comp_strip $x_c1 $y
    comp_mim_dummy $comp_strip $comp_strip $x_dr $y 1
}
foreach y $rows {
    comp_mim_dummy $comp_strip $unit_l $x_dl $y
    comp_mim_dummy $comp_strip $unit_l $x_dr $y 1
}

puts "renlo_comp: placing CF, RF and the transistors"
set x_r [expr {$array_r + $comp_channel}]

# Place CF at the top, its plate tab towards the array
comp_mim xcf {*}$comp_cf $x_r 0 1
comp_move xcf $x_r [expr {$array_t - [comp_top xcf]}]
lassign [bounds xcf] cf_x1 cf_y1 cf_x2 cf_y2

# Place RF under CF, one ring corner under the plate tab
lassign $comp_rf rf_w rf_length rf_segments
set rf_l [comp_snap [expr {double($rf_length) / $rf_segments}]]
place xrf res_high_po_0p35 [expr {$cf_x1 + 0.535}] [expr {$cf_y1 + 1.0}] \
    w $rf_w l $rf_l nx $rf_segments viagt 100 viagb 100
lassign [bounds xrf] rf_x1 rf_y1 rf_x2 rf_y2

# Place MFL
comp_mos xmfl $x_r $comp_base

# Place MAM and MAD between dummies
comp_row {xdummy3 xmam xmad xdummy4} $x_r [expr {[comp_top xmfl] + $comp_tiergap}]

# Place MSD and MSM between dummies
comp_row {xdummy1 xmsd xmsm xdummy2} $x_r [expr {[comp_top xmam] + $comp_tiergap}]

# Place MLV, MSEN and MI0, MI0's drain over MSM's
set x_a [comp_sd xmsm 1]
comp_row {xmlv xmsen xmi0} 0 [expr {[comp_top xmsm] + 1.5}]
comp_shift {xmlv xmsen xmi0} [expr {$x_a - [comp_sd xmi0 0]}]

# Place R_AZC by the array exits, its replica and the GR clamp
set y_cq [expr {($r1_t + $y_r2) / 2.0}]
set y_v1 [expr {($r2_t + $y_r3) / 2.0}]
set y5 [expr {$y_cq - 2.7}]
comp_mos xmrazc $x_r $y5
comp_mos xmr [expr {[comp_right xmrazc] + 2.0}] $y5
comp_mos xmcl [expr {[comp_right xmr] + 2.0}] $y5
comp_mos xmclp [expr {[comp_right xmcl] + 2.0}] $y5

# Place MCLD over MCLP, right strips in line
comp_mos xmcld 0 [expr {[comp_top xmclp] + 2.0}]
comp_shift xmcld [expr {[comp_sd xmclp 1] - [comp_sd xmcld 1]}]

# Stop if the transistors outgrow the column
set x_vg [expr {$cf_x2 - 1.1}]
set x_strip [expr {max([comp_right xmfl], [comp_right xdummy4], [comp_right xmi0]) + 0.7}]
if {$x_strip + 1.4 > $x_vg || [comp_right xmcld] > $cf_x2 - 2.5 || [comp_top xmcld] > $cf_y1 - 6} {
    error "renlo_comp: the transistors no longer fit beside the array"
}

puts "renlo_comp: wiring the capacitor array"

# Join the dummy ring, open at the bottom middle for VSNS
foreach x [list $x_dl $x_dr] {
    foreach y1 [concat $strip_t $row_tops] y2 [concat $rows $y_dt] {
        comp_box metal3 $x $y1 [expr {$x + $strip_x}] $y2
    }
}
foreach {x1 x2} [list $strip_r $x_c0 $c1_r $x_dr] {
    comp_box metal3 $x1 $y_db $x2 $strip_t
}
foreach {x1 x2} [list $strip_r $x_c0 $c0_r $x_c1 $c1_r $x_dr] {
    comp_box metal3 $x1 $y_dt $x2 $array_t
}

# Join the Cq bottom plates to the ring
comp_box metal3 $x_c0 $r1_t $c1_r $y_r2
comp_box metal3 $c0_r $y_r1 $x_c1 $r2_t
comp_box metal3 $c1_r $y_r1 $x_dr $r2_t

# Join the Cm bottom plates
foreach y [list $y_r0 $y_r3] {
    comp_box metal3 $c0_r $y $x_c1 [expr {$y + $unit_y}]
    comp_box metal3 [expr {$strip_r + 0.5}] $y $x_c0 [expr {$y + $unit_y}]
}
comp_box metal3 [expr {$strip_r + 0.5}] $y_r0 [expr {$x_c0 - 0.5}] $r3_t

# Join the Cm top plates
set x_left [expr {($strip_r + $x_c0) / 2.0}]
set y_low [expr {$strip_t + $comp_ringgap / 2.0}]
set y_high [expr {$r3_t + $comp_ringgap / 2.0}]
foreach y [list $y_r0 $y_r3] {
    set mid [expr {$y + $unit_y / 2.0}]
    comp_box metal4 [expr {$c0_r - 3}] [expr {$mid - 2}] [expr {$x_c1 + 3}] [expr {$mid + 2}]
}
comp_box metal4 [expr {$x_c0 + 3}] [expr {$y_low - 0.5}] [expr {$x_c0 + 5}] [expr {$y_r0 + 1}]
comp_box metal4 [expr {$x_c0 + 3}] [expr {$r3_t - 1}] [expr {$x_c0 + 5}] [expr {$y_high + 0.5}]
comp_path metal4 1.0 [list [expr {$x_c0 + 4}] $y_low $x_left $y_low $x_left $y_high [expr {$x_c0 + 4}] $y_high]

# Join the Cq top plates
foreach y [list $y_r1 $y_r2] {
    set mid [expr {$y + $unit_y / 2.0}]
    comp_box metal4 [expr {$c0_r - 3}] [expr {$mid - 2}] [expr {$x_c1 + 3}] [expr {$mid + 2}]
}
foreach name {xcq3 xcq4} {
    set mid [comp_plate_mid $name]
    comp_box metal4 [expr {$mid - 2}] [expr {$r1_t - 1}] [expr {$mid + 2}] [expr {$y_r2 + 1}]
}

# Bring CQ and V1 out through the ring
set x_exit [expr {$array_r + 1.5}]
comp_path metal4 1.0 [list [comp_plate_mid xcq4] $y_cq $x_exit $y_cq]
comp_box metal4 [expr {$c1_r - 5}] [expr {$y_v1 - 0.5}] [expr {$c1_r - 3}] [expr {$y_r3 + 1}]
comp_path metal4 1.0 [list [expr {$c1_r - 4}] $y_v1 $x_exit $y_v1]
comp_drop $x_exit $y_cq
comp_drop $x_exit $y_v1

# Bring VSNS out at the bottom
set x_vsns [expr {($c0_r + $x_c1) / 2.0}]
set y_vsns [expr {$comp_array_y + 0.25}]
comp_box metal3 [expr {$x_vsns - 0.3}] $comp_array_y [expr {$x_vsns + 0.3}] $y_r0
comp_via via2 $x_vsns $y_vsns

puts "renlo_comp: wiring CF and RF"

# Chain the RF segments, both ends at the bottom
set rf_first [expr {$rf_x1 + 1.005}]
set rf_pitch 0.83
for {set i 0} {$i < $rf_segments - 1} {incr i} {
    set xa [expr {$rf_first + $i * $rf_pitch - 0.125}]
    set xb [expr {$rf_first + ($i + 1) * $rf_pitch + 0.125}]
    if {$i % 2 == 0} {
        comp_box metal1 $xa [expr {$rf_y2 - 2.965}] $xb [expr {$rf_y2 - 0.86}]
    } else {
        comp_box metal1 $xa [expr {$rf_y1 + 0.86}] $xb [expr {$rf_y1 + 2.965}]
    }
}
set x_rf_gf $rf_first
set x_rf_gr [expr {$rf_first + ($rf_segments - 1) * $rf_pitch}]
set y_rf_end [expr {$rf_y1 + 1.6}]
set y_rf_row [expr {$rf_y1 + 0.265}]

# Tie CF's bottom plate to the ring and the RF ring to the plate tab
set y_bridge [expr {($cf_y1 + $cf_y2) / 2.0}]
comp_box metal3 $array_r [expr {$y_bridge - 0.5}] [expr {$cf_x1 + 0.5}] [expr {$y_bridge + 0.5}]
comp_via via1 [expr {$cf_x1 + 0.9}] $y_rf_row
comp_via via2 [expr {$cf_x1 + 0.9}] $y_rf_row

puts "renlo_comp: wiring the quiet nets"

# Wire GF from CF and RF to R_AZC's gate
set x_gf [expr {[lindex [comp_mim_part xcf plate] 0] + 0.8}]
set y_gf [expr {$cf_y1 - 2.0}]
comp_box metal4 [expr {$x_gf - 0.4}] [expr {$y_gf - 0.3}] [expr {$x_gf + 0.4}] [expr {$cf_y1 + 1.0}]
comp_drop $x_gf $y_gf
comp_via via1 $x_rf_gf $y_rf_end
comp_via via1 [comp_gate xmrazc] [comp_pad xmrazc top]
comp_m2 $x_gf $y_gf $x_rf_gf $y_gf
comp_m2 $x_rf_gf $y_rf_end $x_rf_gf [comp_pad xmrazc top] [comp_gate xmrazc] [comp_pad xmrazc top]

# Wire CQ to R_AZC's drain
comp_tie xmrazc 1
comp_via via1 [comp_sd xmrazc 0] [comp_mid xmrazc]
comp_m2 $x_exit $y_cq [comp_sd xmrazc 0] $y_cq [comp_sd xmrazc 0] [comp_mid xmrazc]

# Run V1 down the channel, tapping R_AZC's ring
set x_v1 [expr {$array_r + 0.46}]
set y_v1tap [expr {[comp_ring xmrazc top] - 0.6}]
comp_m2 $x_exit $y_v1 $x_v1 $y_v1 $x_v1 $y_pin
comp_m2 $x_v1 $y_v1tap [comp_ring xmrazc left] $y_v1tap
comp_via via1 [comp_ring xmrazc left] $y_v1tap

puts "renlo_comp: wiring the control branch"

# Make MR a diode on GR
comp_tie xmr 1
comp_diode xmr 0 bottom

# Run GR from RF down the trunk to MFL, tapping MR, MCL and MAM
set y_gr [expr {[comp_top xmcld] + 2.5}]
set x_trunk [expr {[comp_right xdummy1] - 0.7}]
comp_via via1 $x_rf_gr $y_rf_end
comp_m2 $x_rf_gr $y_rf_end $x_rf_gr $y_gr $x_trunk $y_gr $x_trunk [comp_mid xmfl] \
    [comp_sd xmfl 0] [comp_mid xmfl]
foreach name {xmr xmcl} {
    comp_via via1 [comp_sd $name 0] [comp_mid $name]
    comp_m2 [comp_sd $name 0] [comp_mid $name] [comp_sd $name 0] $y_gr
}
comp_m2 $x_trunk [comp_mid xmam] [comp_sd xmam 0] [comp_mid xmam]
comp_via via1 [comp_sd xmam 0] [comp_mid xmam]
comp_via via1 [comp_sd xmfl 0] [comp_mid xmfl]

# Wire SR from MR's ring to MLV's gate
set y_sr [expr {[comp_ring xmr bottom] + 0.7}]
comp_via via1 [comp_ring xmr right] $y_sr
comp_m2 [comp_ring xmr right] $y_sr [comp_gate xmlv] $y_sr [comp_gate xmlv] [comp_pad xmlv top]
comp_via via1 [comp_gate xmlv] [comp_pad xmlv top]

# Feed MCL's drain from MCLP's ring
comp_via via1 [comp_sd xmcl 1] [comp_mid xmclp]
comp_via via1 [comp_ring xmclp left] [comp_mid xmclp]
comp_m2 [comp_sd xmcl 1] [comp_mid xmclp] [comp_ring xmclp left] [comp_mid xmclp]

# Tie MCL's ring up to the RF ring
comp_box metal1 [expr {[comp_ring xmcl right] - 0.15}] [expr {[comp_ring xmcl top] - 0.5}] \
    [expr {[comp_ring xmcl right] + 0.15}] $y_rf_row

# Wire VC from MCLP's drain to MCLD and MCL's gate
comp_tie xmclp 0
comp_tie xmcld 1
set y_vc [expr {[comp_top xmcld] + 0.8}]
comp_via via1 [comp_sd xmclp 1] [comp_mid xmclp]
comp_via via1 [comp_sd xmcld 1] [comp_mid xmcld]
comp_via via1 [comp_gate xmcl] [comp_pad xmcl top]
comp_m2 [comp_sd xmclp 1] [comp_mid xmclp] [comp_sd xmclp 1] $y_vc \
    [comp_gate xmcl] $y_vc [comp_gate xmcl] [comp_pad xmcl top]

# Tie MCLD's gate and drain to MCL's ring
comp_diode xmcld 0 bottom
set y_cld [comp_pad xmcld bottom]
comp_via via1 [comp_gate xmcld] $y_cld
comp_via via1 [comp_ring xmcl right] $y_cld
comp_m2 [comp_gate xmcld] $y_cld [comp_ring xmcl right] $y_cld

# Strap the NMOS rings along each tier and up the left column
comp_bridge {xdummy3 xmam xmad xdummy4}
comp_bridge {xdummy1 xmsd xmsm xdummy2}
foreach {lower upper} {xmfl xdummy3 xdummy3 xdummy1} {
    set x [comp_ring $lower left]
    comp_box metal1 [expr {$x - 0.15}] [expr {[comp_ring $lower top] - 0.5}] \
        [expr {$x + 0.15}] [expr {[comp_ring $upper bottom] + 0.5}]
}

# Tie the NMOS rings to the dummy ring
set y_tab [expr {$strip_t - 0.9}]
set x_tab [expr {$array_r + 1.6}]
comp_box metal3 $array_r [expr {$y_tab - 0.5}] [expr {$x_tab + 0.3}] [expr {$y_tab + 0.5}]
comp_via via2 $x_tab $y_tab
comp_via via1 $x_tab $y_tab
comp_m1 $x_tab $y_tab [comp_ring xmfl left] $y_tab

# Tie sources to VSS, make MAD and MSD diodes
comp_tie xmfl 1
comp_tie xmam 1
comp_tie xmad 0
comp_tie xmsd 1
comp_tie xmsm 0
comp_diode xmad 1 top
comp_diode xmsd 0 top
foreach dummy {xdummy1 xdummy2 xdummy3 xdummy4} {
    comp_dummy $dummy
}

# Join the MAM and MAD gates, and the MSD and MSM gates
foreach {left right} {xmam xmad xmsd xmsm} {
    comp_via via1 [comp_gate $left] [comp_pad $left top]
    comp_via via1 [comp_gate $right] [comp_pad $right top]
    comp_m2 [comp_gate $left] [comp_pad $left top] [comp_gate $right] [comp_pad $right top]
}

# Run A from the MAD gates through MSM's drain to MI0's drain
comp_via via1 $x_a [comp_mid xmsm]
comp_via via1 $x_a [comp_mid xmi0]
comp_m2 $x_a [comp_pad xmad top] $x_a [comp_mid xmi0]

# Tie the VIN sources, make MLV a diode
comp_bridge {xmlv xmsen xmi0}
foreach name {xmlv xmsen xmi0} {
    comp_tie $name 1
}
comp_diode xmlv 0 top

# Run SEN under tier 4 to the MSD and MSM gates
set y_sen [expr {[comp_bottom xmsen] - 0.75}]
set x_sen [comp_gate xmsd]
comp_via via1 [comp_sd xmsen 0] [comp_mid xmsen]
comp_via via1 [comp_sd xmsen 0] $y_sen
comp_via via1 $x_sen $y_sen
comp_m2 [comp_sd xmsen 0] [comp_mid xmsen] [comp_sd xmsen 0] $y_sen
comp_m1 [comp_sd xmsen 0] $y_sen $x_sen $y_sen
comp_m2 $x_sen $y_sen $x_sen [comp_pad xmsd top]

# Feed MCLP's ring from MI0's ring
set x_vinup [comp_ring xmi0 right]
set y_vinup [expr {[comp_ring xmi0 top] - 0.8}]
comp_via via1 $x_vinup $y_vinup
comp_m2 $x_vinup $y_vinup $x_vinup [comp_mid xmclp]

# Run PB from MI0's gate to MCLP's gate, over VIN on metal1
set x_pb [expr {[comp_gate xmi0] + [dict get [comp_geometry xmi0] length] / 2.0 - 0.18}]
set y_pb [expr {$y5 - 0.6}]
comp_via via1 $x_pb [comp_pad xmi0 top]
comp_via via1 $x_pb $y_pb
comp_via via1 [comp_gate xmclp] $y_pb
comp_via via1 [comp_gate xmclp] [comp_pad xmclp bottom]
comp_m2 $x_pb [comp_pad xmi0 top] $x_pb $y_pb
comp_m1 $x_pb $y_pb [comp_gate xmclp] $y_pb
comp_m2 [comp_gate xmclp] $y_pb [comp_gate xmclp] [comp_pad xmclp bottom]

# Run VG from MSEN's gate over tier 4
set y_vg [expr {max([comp_top xmlv], [comp_top xmi0]) + 0.8}]
comp_m1 [comp_gate xmsen] [comp_pad xmsen top] [comp_gate xmsen] $y_vg $x_vg $y_vg
comp_via via1 $x_vg $y_vg

puts "renlo_comp: drawing pins"

# Draw VSNS and V1
comp_m2 $x_vsns $y_pin $x_vsns $y_vsns
comp_pin VSNS $x_vsns
comp_pin V1 $x_v1

# Draw VSS and NB under MFL
set x_vss [comp_ring xmfl left]
set y_vss [expr {[comp_ring xmfl bottom] + 0.6}]
comp_via via1 $x_vss $y_vss
comp_m2 $x_vss $y_pin $x_vss $y_vss
comp_pin VSS $x_vss
set x_nb [expr {$x_vss + 4.2}]
comp_via via1 $x_nb [comp_pad xmfl bottom]
comp_m2 $x_nb $y_pin $x_nb [comp_pad xmfl bottom]
comp_pin NB $x_nb

# Fan VIN and PB out under MFL from two lines beside the NMOS
set x_vin [expr {$x_vg - 8.0}]
set x_pbpin [expr {$x_vg - 4.0}]
set y_vin [expr {[comp_bottom xmi0] + 0.55}]
comp_via via1 [comp_ring xmi0 right] $y_vin
comp_m2 [comp_ring xmi0 right] $y_vin $x_strip $y_vin $x_strip [expr {$comp_base - 2.0}] \
    $x_vin [expr {$comp_base - 2.0}] $x_vin $y_pin
comp_pin VIN $x_vin
set x_pbline [expr {$x_strip + 0.8}]
comp_via via1 [comp_gate xmi0] [comp_pad xmi0 bottom]
comp_m2 [comp_gate xmi0] [comp_pad xmi0 bottom] $x_pbline [comp_pad xmi0 bottom] \
    $x_pbline [expr {$comp_base - 2.8}] $x_pbpin [expr {$comp_base - 2.8}] $x_pbpin $y_pin
comp_pin PB $x_pbpin

# Draw VG at the right edge
comp_m2 $x_vg $y_vg $x_vg $y_pin
comp_pin VG $x_vg
