# Renlo compensation layout

begin renlo_comp

# Sizes: device, W, L, fingers, units
set sizes {
    mrazc {pfet_g5v0d10v5  5    1   1 1}
    mr    {pfet_g5v0d10v5  5    1   1 1}
    msen  {pfet_g5v0d10v5  1    0.5 1 1}
    msd   {nfet_g5v0d10v5  4    2   1 1}
    msm   {nfet_g5v0d10v5  4    2   1 1}
    mi0   {pfet_g5v0d10v5  10   4   1 1}
    mad   {nfet_g5v0d10v5  2    4   1 1}
    mam   {nfet_g5v0d10v5  2.3  4   1 1}
    mfl   {nfet_g5v0d10v5  2    20  1 1}
    mam2  {nfet_g5v0d10v5  2.3  4   1 1}
    mfl2  {nfet_g5v0d10v5  2    20  1 1}
    mcpd  {pfet_g5v0d10v5  16   4   1 1}
    mcps  {pfet_g5v0d10v5  16   4   1 1}
    mib   {pfet_g5v0d10v5  0.84 20  1 1}
    msb2  {nfet_g5v0d10v5  0.42 3   1 1}
    mbld  {nfet_g5v0d10v5  0.42 20  1 1}
    mcbl  {nfet_g5v0d10v5  20   20  2 1}
}
set unit {25 22.5}
set cf {30 30}

# RF: width, length, segments (odd, so that its ends lie at opposite sides)
set rf {0.35 300 25}

# Rows and channel tracks, bottom to top
set cb {vss 2.0 sen 3.0 bl 4.0}
set row0 13.1
set c0 {vss 20.8 sen 22.0 a 23.0 nb 24.0}
set row1 30.1
set c1 {sen 36.4 a 37.4 gr 38.4 cp 39.4 bl 40.4 pb 41.4 cpg 42.4 v1 43.6 gf 44.6 vss 45.8 vin 47.2 vg 48.4}
set row2 59.4
set c2 {sen 69.8 a 70.8 cp 71.8 v1 72.8 cq 73.8 gr 74.8}
foreach channel {cb c0 c1 c2} {
    dict for {net y} [set $channel] { set ${channel}_$net $y }
}

puts "renlo_comp: placing transistors"

# Bleeder row: MCBL's gate capacitor and the two long devices under the other rows
set right [row $sizes 2.0 $row0 1.4 xmcbl mcbl xmbld mbld xmsb2 msb2]

# NMOS row: sense copy, I_R and the replica's return
set right [expr {max($right, [row $sizes 2.0 $row1 1.4 xmsd msd xmsm msm xmad mad xmam mam xmam2 mam2 \
    xmfl mfl xmfl2 mfl2])}]

# PMOS row: VIN devices, then R_AZC and MR between dummies on V1
set x [row $sizes 2.0 $row2 2.1 xmsen msen xmi0 mi0 xmcpd mcpd xmcps mcps]
set group_left $x
set pmos_right [row $sizes $x $row2 2.1 xd1 mr xmrazc mrazc xmr mr xd2 mr]
foreach name {xd1 xd2} { dummy $name }

# MIB under the R_AZC group, its well 2.1 um from theirs
# Its gate via and bars sit between the group's leads, which cross its 20 um gate on metal2.
set x [row $sizes [expr {$group_left + 1.71}] [expr {$row2 - 7.99}] 0 xmib mib]
set pmos_right [expr {max($pmos_right, $x + 2.1)}]

puts "renlo_comp: wiring the bleeder row"

# VSS sources down, MCBL's drains tied to its ring as well
foreach name {xmcbl xmbld xmsb2} {
    tie $name left
    lead $name s $cb_vss 0.6
}
tie xmcbl right

# BL on MCBL's gate, MBLD as a diode, MSB2 on SEN
gate xmcbl bottom
lead xmcbl bottom $cb_bl
diode xmbld bottom d
gate xmsb2 bottom
lead xmsb2 bottom $cb_sen
foreach name {xmbld xmsb2} { lead $name d $cb_bl }

puts "renlo_comp: wiring the NMOS row"

# VSS sources down, tied to their rings
foreach name {xmsd xmsm xmad xmam xmam2 xmfl xmfl2} {
    tie $name left
    lead $name s $c0_vss 0.6
}

# Diodes, gates and drains
foreach name {xmsd xmad} { diode $name bottom d }
foreach {name net} {xmsm sen xmam a xmam2 a xmfl nb xmfl2 nb} {
    gate $name bottom
    lead $name bottom [set c0_$net]
}
foreach {name net} {xmsd sen xmsm a xmad a xmam gr xmfl gr xmam2 cp xmfl2 cp} {
    lead $name d [set c1_$net]
}

puts "renlo_comp: wiring the PMOS row"

# VIN sources and V1 sources down, tied to their rings
foreach name {xmsen xmi0 xmcpd xmcps xmib} {
    tie $name left
    lead $name s $c1_vin 0.6
}
foreach name {xd1 xmrazc xmr xd2} {
    tie $name left
    lead $name s $c1_v1
}

# Gates
diode xmcpd bottom d
diode xmr bottom d
foreach {name net} {xmsen vg xmi0 pb xmib pb xmcps cpg xmrazc gf} {
    gate $name bottom
    lead $name bottom [set c1_$net]
}

# Drains up, MIB's down
foreach {name net} {xmsen sen xmi0 a xmcpd cp xmcps v1 xmr gr xmrazc cq} {
    lead $name d [set c2_$net]
}
lead xmib d $c1_bl

puts "renlo_comp: placing RF beside the PMOS row"

# RF in one snake of metal1 links, GF at its lower left end and GR at its upper right end
lassign $rf rf_w rf_length rf_segments
set rf_l [on_grid [expr {double($rf_length) / $rf_segments}]]
place xrf res_high_po_0p35 [expr {$pmos_right + 1.0}] [expr {$row2 - 8.5}] \
    w $rf_w l $rf_l nx $rf_segments viagt 100 viagb 100
lassign [bounds xrf] rf_x1 rf_y1 rf_x2 rf_y2
set rf_first [expr {$rf_x1 + 1.005}]
for {set k 0} {$k < $rf_segments - 1} {incr k} {
    set xa [expr {$rf_first + $k * 0.83 - 0.125}]
    set xb [expr {$rf_first + ($k + 1) * 0.83 + 0.125}]
    if {$k % 2 == 0} {
        rect metal1 $xa [expr {$rf_y2 - 2.965}] $xb [expr {$rf_y2 - 0.86}]
    } else {
        rect metal1 $xa [expr {$rf_y1 + 0.86}] $xb [expr {$rf_y1 + 2.965}]
    }
}
set rf_last [expr {$rf_first + ($rf_segments - 1) * 0.83}]

puts "renlo_comp: joining the channels"

# Spines on the right, each down to the channels it joins
set spine {vss 0.0 vin 1.6 v1 3.0 vg 4.2 pb 5.4 nb 6.6 bl 7.8 sen 9.0 a 10.2 cp 11.4 cq 12.6 gf 13.8 gr 15.0}
set spine_left [expr {max($right, $rf_x2) + 1.5}]
dict for {net offset} $spine { set s_$net [expr {$spine_left + $offset}] }

# Tracks
route metal1 0.6 [ring xmcbl left] $cb_vss $s_vss $cb_vss
route metal1 0.5 [gatex xmsb2] $cb_sen $s_sen $cb_sen
route metal1 0.5 [gatex xmcbl] $cb_bl $s_bl $cb_bl
route metal1 1.0 [ring xmsd left] $c0_vss $s_vss $c0_vss
route metal1 0.5 [gatex xmsm] $c0_sen $s_sen $c0_sen
route metal1 0.5 [gatex xmam] $c0_a $s_a $c0_a
route metal1 0.5 [gatex xmfl] $c0_nb $s_nb $c0_nb
route metal1 0.5 [ring xmsd right] $c1_sen $s_sen $c1_sen
route metal1 0.5 [ring xmsm right] $c1_a $s_a $c1_a
route metal1 0.5 [ring xmam right] $c1_gr $s_gr $c1_gr
route metal1 0.5 [ring xmam2 right] $c1_cp $s_cp $c1_cp
route metal1 0.5 [ring xmib right] $c1_bl $s_bl $c1_bl
route metal1 1.0 [ring xmsen left] $c1_vin $s_vin $c1_vin
route metal1 0.5 [gatex xmsen] $c1_vg $s_vg $c1_vg
route metal1 0.5 [gatex xmi0] $c1_pb $s_pb $c1_pb
route metal1 0.5 [gatex xmcps] $c1_cpg $s_cp $c1_cpg
route metal1 0.6 [ring xd1 left] $c1_v1 $s_v1 $c1_v1
route metal1 0.5 [gatex xmrazc] $c1_gf $s_gf $c1_gf
route metal1 0.5 [ring xmsen right] $c2_sen $s_sen $c2_sen
route metal1 0.5 [ring xmi0 right] $c2_a $s_a $c2_a
route metal1 0.5 [ring xmcpd right] $c2_cp $s_cp $c2_cp
route metal1 0.6 [ring xmcps right] $c2_v1 $s_v1 $c2_v1
route metal1 0.5 [ring xmrazc right] $c2_cq $s_cq $c2_cq
route metal1 0.5 [ring xmr right] $c2_gr $s_gr $c2_gr

# RF ends: GF down to its track, GR up to its track, and its ring to VSS
via 1 $rf_first [expr {$rf_y1 + 1.6}]
route metal2 0.4 $rf_first [expr {$rf_y1 + 1.6}] $rf_first $c1_gf
via 1 $rf_first $c1_gf
route metal1 0.5 $rf_first $c1_gf [gatex xmrazc] $c1_gf
via 1 $rf_last [expr {$rf_y2 - 1.6}]
route metal2 0.4 $rf_last [expr {$rf_y2 - 1.6}] $rf_last $c2_gr
via 1 $rf_last $c2_gr
via 1 [expr {$rf_x2 - 0.5}] [expr {$rf_y1 + 0.265}]
route metal2 0.4 [expr {$rf_x2 - 0.5}] [expr {$rf_y1 + 0.265}] [expr {$rf_x2 - 0.5}] $c1_vss
via 1 [expr {$rf_x2 - 0.5}] $c1_vss

# Spines
foreach {net low high width} [list vss 0.5 $c1_vss 1.0 vin 0.5 $c1_vin 1.0 v1 0.25 $c2_v1 0.6 \
        vg 0.25 $c1_vg 0.5 pb 0.25 $c1_pb 0.5 nb 0.25 $c0_nb 0.5 bl 0.25 $c1_bl 0.5 sen $cb_sen $c2_sen 0.5 \
        a $c0_a $c2_a 0.5 cp $c1_cp $c2_cp 0.5 cq 0.25 $c2_cq 0.5 gf $c1_gf $c1_gf 0.5 gr $c1_gr $c2_gr 0.5] {
    route metal2 $width [set s_$net] $low [set s_$net] $high
}
foreach {net y size} [list vss $cb_vss 0 vss $c0_vss 0.7 vss $c1_vss 0.7 vin $c1_vin 0.7 v1 $c1_v1 0 \
        v1 $c2_v1 0 vg $c1_vg 0 pb $c1_pb 0 nb $c0_nb 0 bl $cb_bl 0 bl $c1_bl 0 sen $cb_sen 0 \
        sen $c0_sen 0 sen $c1_sen 0 \
        sen $c2_sen 0 a $c0_a 0 a $c1_a 0 a $c2_a 0 cp $c1_cp 0 cp $c1_cpg 0 cp $c2_cp 0 cq $c2_cq 0 \
        gf $c1_gf 0 gr $c1_gr 0 gr $c2_gr 0] {
    via 1 [set s_$net] $y $size
}

puts "renlo_comp: placing Cm and Cq over the transistors"

# Two rows of four: Cm, Cq, Cq, Cm, so that both are common-centroid
# The outer columns face outwards and the inner pair faces itself, so that the Cq top plates join
# across the middle gap and no bottom-plate tie lies between the plates of one capacitor.
lassign $unit unit_w unit_l
set unit_x 26.86
set unit_y 22.9
set array_x 2.0
set array_y 25.3
set columns {{xcm1 xcm3} {xcq1 xcq3} {xcq2 xcq4} {xcm2 xcm4}}
set flips {1 1 0 0}
foreach names $columns flip $flips column {0 1 2 3} {
    set cx [expr {$array_x + $unit_x / 2.0 + $column * ($unit_x + 2.0)}]
    foreach name $names r {0 1} {
        mim $name $unit_w $unit_l $cx [expr {$array_y + $unit_y / 2.0 + $r * ($unit_y + 2.0)}] $flip
        dict set flip_of $name $flip
    }
    set column_left($column) [expr {$cx - $unit_x / 2.0}]
}
set array_right [expr {$array_x + 4 * $unit_x + 6.0}]
set array_top [expr {$array_y + 2 * $unit_y + 2.0}]

# Bottom plates: Cm's outer columns on VSNS, joined by a strip below; Cq's inner pair on VSS
foreach column {0 3} {
    rect metal3 $column_left($column) [expr {$array_y - 2.7}] [expr {$column_left($column) + $unit_x}] $array_top
}
rect metal3 0.5 [expr {$array_y - 2.7}] $array_right [expr {$array_y - 1.5}]
rect metal3 $column_left(1) $array_y [expr {$column_left(2) + $unit_x}] $array_top

# Tap the Cq sheet from the VSS track in the row gap
set x_tap [expr {$column_left(1) + $unit_x + 0.7}]
via 2 $x_tap $c1_vss 0.6 0
via 1 $x_tap $c1_vss 0.6 0
route metal1 0.6 $x_tap $c1_vss $s_vss $c1_vss

# Top plates, joined down each column and across the Cq pair
dict for {name flip} $flip_of {
    lassign [plate $name $flip] x1 y1 x2 y2
    set low [expr {[string match *1 $name] || [string match *2 $name] ? $y1 : $y1 - 1.5}]
    set high [expr {[string match *1 $name] || [string match *2 $name] ? $y2 + 1.5 : $y2}]
    rect metal4 [expr {$x1 + 2.0}] $low [expr {$x2 - 2.0}] $high
}
lassign [plate xcq1 1] x1 y1 x2 y2
rect metal4 [expr {$x2 - 1.0}] [expr {$y1 + 4.0}] [expr {$x2 + 4.0}] [expr {$y2 - 4.0}]
lassign [plate xcq3 1] x1 y1 x2 y2
rect metal4 [expr {$x2 - 1.0}] [expr {$y1 + 4.0}] [expr {$x2 + 4.0}] [expr {$y2 - 4.0}]

# CQ down from Cq's lower plate to its spine, under the VSNS strip
lassign [plate xcq1 1] x1 y1 x2 y2
set y_cq [expr {$array_y - 4.6}]
rect metal4 [expr {$x1 + 6.0}] [expr {$y_cq - 0.4}] [expr {$x1 + 8.0}] [expr {$y1 + 1.0}]
rect metal4 [expr {$x1 + 6.0}] [expr {$y_cq - 0.4}] [expr {$s_cq + 0.4}] [expr {$y_cq + 0.4}]
via 3 $s_cq $y_cq 0 0.6
via 2 $s_cq $y_cq 0 0.6

# V1 along a bar above the array, from both Cm columns down to its spine
set y_v1 [expr {$array_top + 2.0}]
foreach name {xcm3 xcm4} {
    lassign [plate $name [dict get $flip_of $name]] x1 y1 x2 y2
    rect metal4 [expr {$x1 + 3.0}] $y2 [expr {$x1 + 5.0}] [expr {$y_v1 + 0.5}]
}
lassign [plate xcm3 1] x1
rect metal4 [expr {$x1 + 3.0}] [expr {$y_v1 - 0.5}] [expr {$array_right + 8.0}] [expr {$y_v1 + 0.5}]
via 3 $s_v1 $y_v1 0 0.6
via 2 $s_v1 $y_v1 0 0.6
route metal2 0.6 $s_v1 $c2_v1 $s_v1 $y_v1

puts "renlo_comp: placing CF beside the array"

# CF, its bottom plate tie facing the array and joined to the V1 bar, GF out below
lassign $cf w l
set cf_x [expr {$array_right + 4.0 + 16.0}]
mim xcf $w $l $cf_x [expr {$array_y + 16.0}] 1
lassign [bounds xcf] x1 y1 x2 y2
rect metal4 [expr {$x1 + 0.05}] [expr {$y1 + 0.5}] [expr {$x1 + 0.5}] [expr {$y_v1 + 0.5}]
rect metal4 [expr {$array_right + 7.0}] [expr {$y_v1 - 0.5}] [expr {$x1 + 0.5}] [expr {$y_v1 + 0.5}]
lassign [plate xcf 1] px1 py1 px2 py2
set y_gf [expr {$array_y - 5.7}]
rect metal4 [expr {$px1 + 4.0}] [expr {$y_gf - 0.4}] [expr {$px1 + 6.0}] [expr {$py1 + 1.0}]
rect metal4 [expr {$s_gf - 0.4}] [expr {$y_gf - 0.4}] [expr {$px1 + 6.0}] [expr {$y_gf + 0.4}]
via 3 $s_gf $y_gf 0 0.6
via 2 $s_gf $y_gf 0 0.6
route metal2 0.5 $s_gf $y_gf $s_gf $c1_gf

puts "renlo_comp: drawing pins"

# VSNS at the left end of its strip, the rest on their spines
via 2 1.0 [expr {$array_y - 2.1}] 0 0.6
route metal2 0.5 1.0 0.25 1.0 [expr {$array_y - 2.1}]
pin VSNS metal2 0.75 0 1.25 1.0
foreach {net key width} {VIN vin 1.0 VSS vss 1.0 V1 v1 0.6 VG vg 0.5 PB pb 0.5 NB nb 0.5 BL bl 0.5 CQ cq 0.5} {
    set x [set s_$key]
    pin $net metal2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] 1.0
}

set right [expr {$x2 + 1.0}]
set top [expr {$y_v1 + 1.5}]
outline 0 0 $right $top
puts "renlo_comp: $right x $top um"
