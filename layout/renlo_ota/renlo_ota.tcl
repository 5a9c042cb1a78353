# Renlo stage 1 layout

begin renlo_ota

# Sizes: device, W, L, fingers, units
set sizes {
    m1    {nfet_05v0_nvt   20   2   1 2}
    m2    {nfet_05v0_nvt   20   2   1 2}
    mt    {nfet_g5v0d10v5  7    4   1 1}
    m3    {pfet_g5v0d10v5  16   4   1 2}
    m4    {pfet_g5v0d10v5  16   4   1 2}
    msb   {pfet_g5v0d10v5  16   4   2 1}
    mz    {nfet_g5v0d10v5  1    4   1 1}
    mzp   {nfet_g5v0d10v5  1.68 4   1 1}
    mzd   {pfet_g5v0d10v5  2    1   1 1}
    mzm   {pfet_g5v0d10v5  5    1   1 1}
    mbd   {nfet_g5v0d10v5  1    1   1 1}
    mbt   {nfet_g5v0d10v5  2    1   1 1}
    mbx   {nfet_g5v0d10v5  2    1   1 1}
    mbv   {nfet_g5v0d10v5  2    1   1 1}
}
set cff {25 22.5}

# Track heights, bottom channel, middle channel and top channel
set c0 {nb 1.6 tail 2.6 z 3.6 bd 4.6 x 5.6 v1 6.6 fb 7.6 ref 8.6}
set row1 16.0
set c1 {x 24.0 v1 25.0 vss 26.2 xg 27.6 vin 28.8 z 30.0}
set row2 37.2
set c2 {x 45.0 v1 46.0 z 47.0 bd 48.0}
foreach channel {c0 c1 c2} prefix {b m t} {
    dict for {net y} [set $channel] { set ${prefix}_$net $y }
}

puts "renlo_ota: placing transistors"

# Pair with dummies, common centroid, tail and the assist NMOS on its left
set x [row $sizes 2.0 $row1 1.4 xmt mt xmz mz xmzp mzp xmbd mbd xmbt mbt xmbx mbx xmbv mbv]
set x [row $sizes $x $row1 1.4 xd1 m1 xm1a m1 xm2a m2 xm2b m2 xm1b m1 xd2 m1]
set right_nmos $x

# Mirror with dummies, common centroid, the assist PMOS on its left
set x [row $sizes 2.0 $row2 2.1 xmsb msb xmzd mzd xmzm mzm]
set x [row $sizes $x $row2 2.1 xd3 m3 xm3a m3 xm4a m4 xm4b m4 xm3b m3 xd4 m3]
set right [expr {max($x, $right_nmos) + 1.0}]

# Tie the dummies
foreach name {xd1 xd2 xd3 xd4} { dummy $name }

puts "renlo_ota: wiring the NMOS row"

# Tie VSS drains to the rings, run them up
foreach name {xmt xmz xmzp xmbd xmbt xmbx xmbv} {
    tie $name right
    lead $name d $m_vss 0.6
}
foreach name {xd1 xd2} { lead $name d $m_vss }

# TAIL from the pair, MT and MBT
foreach name {xmt xmbt xm1a xm2a xm2b xm1b} { lead $name s $b_tail 0.6 }
route metal1 0.6 [ring xmt left] $b_tail [ring xm1b left] $b_tail

# Pair drains up, X and V1
foreach name {xm1a xm1b} { lead $name d $m_x }
foreach name {xm2a xm2b} { lead $name d $m_v1 }

# Pair gates, FB and REF
foreach name {xm1a xm1b} { gate $name bottom; lead $name bottom $b_fb }
foreach name {xm2a xm2b} { gate $name bottom; lead $name bottom $b_ref }
route metal1 0.5 [gatex xm1a] $b_fb [gatex xm1b] $b_fb
route metal1 0.5 [gatex xm2a] $b_ref [gatex xm2b] $b_ref

# NB to MT, MZ and MZP, run along under the tracks
foreach name {xmt xmz xmzp} {
    gate $name bottom
    set nb_x($name) [lead $name bottom $b_nb]
}
route metal1 0.5 $nb_x(xmt) $b_nb $nb_x(xmzp) $b_nb

# Z from MZ and MZP, BD diode and gates, X and V1 keep-alive drains
lead xmz s $b_z
lead xmzp s $b_z
route metal1 0.5 [ring xmz left] $b_z [ring xmzp left] $b_z
diode xmbd bottom s
lead xmbd s $b_bd
foreach name {xmbt xmbx xmbv} { gate $name bottom; lead $name bottom $b_bd }
route metal1 0.5 [ring xmbd left] $b_bd [gatex xmbv] $b_bd
lead xmbx s $b_x
lead xmbv s $b_v1

puts "renlo_ota: wiring the PMOS row"

# VIN sources, tied to their rings
foreach name {xmsb xmzd xmzm xm3a xm4a xm4b xm3b xd3 xd4} {
    tie $name left
    lead $name s $m_vin 0.6
}

# Mirror gates on X, M3 drains as diodes
foreach name {xm3a xm4a xm4b xm3b xmsb} { gate $name bottom; lead $name bottom $m_xg }
foreach name {xm3a xm3b} { lead $name d $t_x }
foreach name {xm4a xm4b} { lead $name d $t_v1 }

# Z: MSB and MZD drains, MZD diode, MZM gate
diode xmzd bottom d
lead xmzd bottom $m_z
gate xmzm bottom
lead xmzm bottom $m_z
lead xmsb d $t_z
lead xmzd d $t_z
route metal1 0.5 [ring xmsb right] $t_z [ring xmzd right] $t_z
route metal1 0.5 [gatex xmzd] $m_z [gatex xmzm] $m_z

# BD from MZM
lead xmzm d $t_bd 0.6

puts "renlo_ota: joining the channels"

# Spine columns on the right, metal2, with a via at each track they join
set spine {vss 0 vin 1 x 2 v1 3 z 4 bd 5}
dict for {net k} $spine { set s_$net [expr {$right + 1.0 + 1.2 * $k}] }
set right [expr {$s_bd + 1.5}]

# Channel tracks out to their spines
route metal1 1.0 [ring xmt right] $m_vss $s_vss $m_vss
route metal1 1.0 [ring xmsb left] $m_vin $s_vin $m_vin
route metal1 0.5 [gatex xmsb] $m_xg $s_x $m_xg
route metal1 0.5 [ring xm1a right] $m_x $s_x $m_x
route metal1 0.5 [ring xm2a right] $m_v1 $s_v1 $m_v1
route metal1 0.5 [ring xm3a right] $t_x $s_x $t_x
route metal1 0.5 [ring xm4a right] $t_v1 $s_v1 $t_v1
route metal1 0.5 [ring xmzd right] $t_z $s_z $t_z
route metal1 0.5 [gatex xmzm] $m_z $s_z $m_z
route metal1 0.6 [ring xmzm right] $t_bd $s_bd $t_bd
route metal1 0.5 [ring xmz left] $b_z $s_z $b_z
route metal1 0.5 [ring xmbd left] $b_bd $s_bd $b_bd
route metal1 0.5 [ring xmbx left] $b_x $s_x $b_x
route metal1 0.5 [ring xmbv left] $b_v1 $s_v1 $b_v1

# Spines, VSS and VIN and V1 down to their pins
route metal2 1.0 $s_vss 0.5 $s_vss $m_vss
route metal2 1.0 $s_vin 0.5 $s_vin $m_vin
route metal2 0.5 $s_x $b_x $s_x $t_x
route metal2 0.5 $s_v1 0.25 $s_v1 $t_v1
route metal2 0.5 $s_z $b_z $s_z $t_z
route metal2 0.5 $s_bd $b_bd $s_bd $t_bd
foreach {net y} [list vss $m_vss vin $m_vin x $m_x x $m_xg x $t_x x $b_x v1 $m_v1 v1 $t_v1 v1 $b_v1 \
        z $t_z z $m_z z $b_z bd $t_bd bd $b_bd] {
    via 1 [set s_$net] $y [expr {$net in {vss vin} ? 0.7 : 0}]
}

puts "renlo_ota: placing Cff over the transistors"

# Eight units in two rows of four, mirrored in pairs so that the top plates face each other
lassign $cff cff_w cff_l
set unit_x 26.86
set unit_y 22.9
set array_x 2.0
set array_y 3.5
set flips {}
for {set k 0} {$k < 8} {incr k} {
    set column [expr {$k % 4}]
    set cx [expr {$array_x + $unit_x / 2.0 + $column * ($unit_x + 2.0)}]
    set cy [expr {$array_y + $unit_y / 2.0 + $k / 4 * ($unit_y + 2.0)}]
    mim xcff[expr {$k + 1}] $cff_w $cff_l $cx $cy [expr {$column % 2 == 0}]
    dict set flips xcff[expr {$k + 1}] [expr {$column % 2 == 0}]
}
set array_right [expr {$array_x + 4 * $unit_x + 3 * 2.0}]
set array_top [expr {$array_y + 2 * $unit_y + 2.0}]

# Merge the bottom plates into one VSS sheet, tapped from the VSS spine in the row gap
rect metal3 $array_x $array_y $array_right $array_top
set y_gap [expr {$array_y + $unit_y + 1.0}]
route metal2 1.0 $s_vss $m_vss $s_vss $y_gap
via 2 $s_vss $y_gap 0.6 0.6

# Join the top plates across the pair gaps and the row gap, and along a bar below the array
dict for {name flip} $flips {
    lassign [plate $name $flip] x1 y1 x2 y2
    rect metal4 [expr {$x1 + 2.0}] [expr {$y1 - 1.5}] [expr {$x2 - 2.0}] [expr {$y2 + 1.5}]
    if {$flip} {
        rect metal4 [expr {$x2 - 1.0}] [expr {$y1 + 4.0}] [expr {$x2 + 4.0}] [expr {$y2 - 4.0}]
    }
}
set y_bar [expr {$array_y - 2.0}]
rect metal4 [expr {$array_x + 3.0}] [expr {$y_bar - 0.5}] $s_x [expr {$array_y - 0.6}]

# Drop X from the bar to its spine
via 3 $s_x $y_bar 0.6 0.6
via 2 $s_x $y_bar 0.6 0.6
route metal2 0.5 $s_x $y_bar $s_x $b_x

puts "renlo_ota: drawing pins"

# Pins on the bottom edge, FB, REF and NB under their gates
set x_fb [gatex xm1a]
set x_ref [gatex xm2b]
route metal2 0.6 $x_fb 0.3 $x_fb $b_fb
route metal2 0.6 $x_ref 0.3 $x_ref $b_ref
route metal2 0.6 $nb_x(xmt) 0.3 $nb_x(xmt) $b_nb
foreach {net x width} [list VIN $s_vin 1.0 VSS $s_vss 1.0 REF $x_ref 0.6 FB $x_fb 0.6 V1 $s_v1 0.5 \
        NB $nb_x(xmt) 0.6] {
    pin $net metal2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] 1.0
}

set top [expr {$array_top + 1.0}]
set right [expr {max($right, $array_right + 1.0)}]
outline 0 0 $right $top
puts "renlo_ota: $right x $top um"
