# Renlo stage 2 layout

begin renlo_gain2

# Sizes: device, W, L, fingers, units
set sizes {
    mnf   {nfet_05v0_nvt   40   1   4 1}
    mnfs  {nfet_g5v0d10v5  6    4   2 1}
    m7    {pfet_g5v0d10v5  120  1   9 1}
    m8    {nfet_g5v0d10v5  25   1   1 2}
    m9    {nfet_g5v0d10v5  100  1   1 8}
    m10   {pfet_g5v0d10v5  70   0.5 7 1}
    mfix  {pfet_g5v0d10v5  74   4   5 1}
    mpb   {pfet_g5v0d10v5  8    4   1 1}
    mnb   {nfet_g5v0d10v5  2    4   1 1}
    mgp1  {pfet_g5v0d10v5  0.42 20  1 1}
    mgp2  {pfet_g5v0d10v5  0.42 20  1 1}
    mgp3  {pfet_g5v0d10v5  0.42 20  1 1}
    mgp4  {pfet_g5v0d10v5  0.42 20  1 1}
    mgn   {nfet_g5v0d10v5  2    4   1 1}
    mgn2  {nfet_g5v0d10v5  2    1   1 1}
    mgp5  {pfet_g5v0d10v5  0.42 8   1 1}
    mgu   {pfet_g5v0d10v5  2    1   1 1}
    mgv   {pfet_g5v0d10v5  4    0.5 1 1}
}
set cgu {7 7}
set cdb {12 12}

# Rows and channel tracks, bottom to top
set cb {vss 2.0 nb 3.2 d 4.2}
set row0 7.6
set c0 {v1b 10.8 pb 11.8 d 12.8 db 13.8 vss 15.0 vin 16.4 n8 17.6 v1 18.6}
set row1 27.0
set c1 {v1b 35.5 n8 36.5 vg 37.7 v1bg 39.1 pbg 40.1 dbg 41.1 vin 42.3}
set row2 51.6
set c2 {v1 60.1 n8 61.1 vg 62.3 vin 63.5 vss 64.5 pbg 65.5 nb 66.5}
set row3 69.7
set c3 {db 72.9 gp2 73.9 nb 74.9}
set row4 78.1
set c4 {d 81.3 vin 82.2}
foreach channel {cb c0 c1 c2 c3 c4} {
    dict for {net y} [set $channel] { set ${channel}_$net $y }
}

puts "renlo_gain2: placing transistors"

# Small NMOS row, then the follower and the 1:4 mirror, common centroid with dummies
set x [row $sizes 2.0 $row0 1.4 xmnfs mnfs xmnb mnb xmgn mgn xmgn2 mgn2]
set x [row $sizes 2.0 $row1 1.4 xmnf mnf xd1 m9 xm9a m9 xm9b m9 xm8a m8 xm9c m9 xm9d m9 \
    xm9e m9 xm9f m9 xm8b m8 xm9g m9 xm9h m9 xd2 m9]
set right $x

# PMOS rows: M7, M10, MFIX and the PB diode, then the guard chain
set right [expr {max($right, [row $sizes 2.0 $row2 2.1 xm7 m7 xm10 m10 xmfix mfix xmpb mpb xmgv mgv xmgu mgu])}]
set x [row $sizes 2.0 $row3 2.1 xmgp5 mgp5 xmgp1 mgp1 xmgp2 mgp2]
set x [row $sizes 2.0 $row4 2.1 xmgp3 mgp3 xmgp4 mgp4]
foreach name {xd1 xd2} { dummy $name }

puts "renlo_gain2: wiring the NMOS row"

# VSS sources down, tied to their rings
foreach name {xmnfs xmnb xmgn xmgn2} {
    tie $name left
    lead $name s $cb_vss 0.6
}
foreach name {xd1 xm9a xm9b xm8a xm9c xm9d xm9e xm9f xm8b xm9g xm9h xd2} {
    tie $name left
    lead $name s $c0_vss 0.6
}

# Mirror gates on N8, M8 as diodes, drains up
foreach name {xm9a xm9b xm9c xm9d xm9e xm9f xm9g xm9h} {
    gate $name bottom
    lead $name bottom $c0_n8
    lead $name d $c1_vg 0.6
}
foreach name {xm8a xm8b} {
    diode $name bottom d
    lead $name bottom $c0_n8
    lead $name d $c1_n8
}

# Follower, VIN down, V1B up, V1 gate
lead xmnf s $c0_vin 0.6
lead xmnf d $c1_v1b
gate xmnf bottom
lead xmnf bottom $c0_v1

# Small NMOS: NB gates, drains up, MGN2 gate on D
foreach name {xmnfs xmnb xmgn} {
    gate $name bottom
    lead $name bottom $cb_nb
}
gate xmgn2 bottom
lead xmgn2 bottom $cb_d
foreach {name net} {xmnfs v1b xmnb pb xmgn d xmgn2 db} { lead $name d [set c0_$net] }

puts "renlo_gain2: wiring the PMOS rows"

# VIN sources down, tied to their rings
foreach name {xm7 xm10 xmfix xmpb xmgv xmgu} {
    tie $name left
    lead $name s $c1_vin 0.6
}
foreach name {xmgp5 xmgp1} {
    tie $name left
    lead $name s $c2_vin
}

# Gates
gate xm7 bottom
lead xm7 bottom $c1_v1bg
diode xm10 bottom d
gate xmfix bottom
lead xmfix bottom $c1_pbg
diode xmpb bottom d
foreach name {xmgv xmgu} {
    gate $name bottom
    lead $name bottom $c1_dbg
}
gate xmgp5 bottom
lead xmgp5 bottom $c2_pbg
foreach name {xmgp1 xmgp2} {
    gate $name bottom
    lead $name bottom $c2_nb
}
foreach name {xmgp3 xmgp4} {
    gate $name bottom
    lead $name bottom $c3_nb
}

# Drains up
lead xm7 d $c2_n8 0.6
foreach name {xm10 xmfix xmgv} { lead $name d $c2_vg 1.0 }
lead xmgu d $c2_v1
lead xmpb d $c2_pbg
lead xmgp5 d $c3_db
lead xmgp2 d $c3_gp2
lead xmgp3 s $c3_gp2
lead xmgp4 d $c4_d

# Chain GP and GP3 across the gaps
foreach {left right_device} {xmgp1 xmgp2 xmgp3 xmgp4} {
    route metal2 0.3 [ring $left right] [level $left d] [ring $right_device left] [level $right_device s]
}

# Tie the chain's wells to VIN, through MGP1's ring below and a lead from MGP3's ring above
set y [expr {$row3 + 0.8}]
route metal1 0.3 [ring xmgp1 right] $y [ring xmgp2 left] $y
set y [expr {$row4 + 0.8}]
route metal1 0.3 [ring xmgp3 right] $y [ring xmgp4 left] $y
set x [ring xmgp3 left]
via 1 $x [expr {$row4 + 0.75}]
route metal2 0.4 $x [expr {$row4 + 0.75}] $x $c4_vin
via 1 $x $c4_vin
route metal1 0.3 [ring xmgp5 right] [expr {$row3 + 0.8}] [ring xmgp1 left] [expr {$row3 + 0.8}]

puts "renlo_gain2: joining the channels"

# Spines on the right, each down to the channels it joins
set spine {vss 0.0 vin 1.8 vg 3.5 v1 4.9 pb 6.1 nb 7.3 n8 8.5 d 9.7 db 10.9 v1b 12.1}
dict for {net offset} $spine { set s_$net [expr {$right + 1.2 + $offset}] }
set right [expr {$s_v1b + 1.5}]

# Tracks, each from its own leftmost lead to its spine
route metal1 1.0 [ring xmnfs left] $cb_vss $s_vss $cb_vss
route metal1 0.5 [gatex xmnfs] $cb_nb $s_nb $cb_nb
route metal1 0.5 [gatex xmgn2] $cb_d $s_d $cb_d
route metal1 0.5 [ring xmnfs right] $c0_v1b $s_v1b $c0_v1b
route metal1 0.5 [ring xmnb right] $c0_pb $s_pb $c0_pb
route metal1 0.5 [ring xmgn right] $c0_d $s_d $c0_d
route metal1 0.5 [ring xmgn2 right] $c0_db $s_db $c0_db
route metal1 1.0 [ring xd1 left] $c0_vss $s_vss $c0_vss
route metal1 1.0 [ring xmnf left] $c0_vin $s_vin $c0_vin
route metal1 0.5 [gatex xm9a] $c0_n8 $s_n8 $c0_n8
route metal1 0.5 [gatex xmnf] $c0_v1 $s_v1 $c0_v1
route metal1 0.5 [ring xmnf right] $c1_v1b $s_v1b $c1_v1b
route metal1 0.5 [ring xm8a right] $c1_n8 $s_n8 $c1_n8
route metal1 1.0 [ring xm9a right] $c1_vg $s_vg $c1_vg
route metal1 0.5 [gatex xm7] $c1_v1bg $s_v1b $c1_v1bg
route metal1 0.5 [gatex xmfix] $c1_pbg $s_pb $c1_pbg
route metal1 0.5 [gatex xmgv] $c1_dbg $s_db $c1_dbg
route metal1 1.0 [ring xm7 left] $c1_vin $s_vin $c1_vin
route metal1 0.6 [ring xm7 right] $c2_n8 $s_n8 $c2_n8
route metal1 1.0 [ring xm10 right] $c2_vg $s_vg $c2_vg
route metal1 0.5 [ring xmgu right] $c2_v1 $s_v1 $c2_v1
route metal1 0.5 [ring xmgp5 left] $c2_vin $s_vin $c2_vin
route metal1 0.5 [ring xmgp5 left] $c2_vss $s_vss $c2_vss
route metal1 0.5 [gatex xmgp5] $c2_pbg $s_pb $c2_pbg
route metal1 0.5 [gatex xmgp1] $c2_nb $s_nb $c2_nb
route metal1 0.5 [ring xmgp5 right] $c3_db $s_db $c3_db
route metal1 0.5 [ring xmgp2 right] $c3_gp2 [ring xmgp3 left] $c3_gp2
route metal1 0.5 [gatex xmgp3] $c3_nb $s_nb $c3_nb
route metal1 0.5 [ring xmgp4 right] $c4_d $s_d $c4_d
route metal1 0.5 [ring xmgp3 left] $c4_vin $s_vin $c4_vin

# Spines, the ports down to the bottom edge
foreach {net low high width} [list vss 0.6 $c0_vss 1.2 vin 0.6 $c4_vin 1.2 vg 0.5 $c2_vg 1.0 v1 0.25 $c2_v1 0.5 \
        pb 0.25 $c2_pbg 0.5 nb 0.25 $c3_nb 0.5 n8 $c0_n8 $c2_n8 0.5 d $cb_d $c4_d 0.5 db $c0_db $c3_db 0.5 \
        v1b $c0_v1b $c1_v1bg 0.5] {
    route metal2 $width [set s_$net] $low [set s_$net] $high
}
foreach {net y size} [list vss $cb_vss 1.0 vss $c0_vss 1.0 vss $c2_vss 0 vin $c0_vin 1.0 vin $c1_vin 1.0 \
        vin $c2_vin 0 vin $c4_vin 0 vg $c1_vg 1.0 vg $c2_vg 1.0 v1 $c0_v1 0 v1 $c2_v1 0 pb $c0_pb 0 pb $c1_pbg 0 \
        pb $c2_pbg 0 nb $cb_nb 0 nb $c2_nb 0 nb $c3_nb 0 n8 $c0_n8 0 n8 $c1_n8 0.66 n8 $c2_n8 0.66 \
        d $cb_d 0 d $c0_d 0 d $c4_d 0 db $c0_db 0 db $c1_dbg 0 db $c3_db 0 \
        v1b $c0_v1b 0 v1b $c1_v1b 0 v1b $c1_v1bg 0] {
    via 1 [set s_$net] $y $size $size
}

puts "renlo_gain2: placing CDB and CGU over the guard chain"

# CDB from DB to VSS, CGU from VIN to D
set cap_y [expr {$c4_vin + 2.0}]
lassign $cdb w l
mim xcdb $w $l [expr {$s_vss - 12.0}] [expr {$cap_y - 7.0}]
lassign $cgu w l
mim xcgu $w $l [expr {$s_vss - 28.0}] [expr {$cap_y - 4.0}]

# Tap the bottom plates from the VSS and D spines
# Each tap leaves its plate at full height, so that no new metal3 edge comes within 1.34 um of capm.
lassign [bounds xcdb] x1 y1 x2 y2
rect metal3 $x2 $y1 [expr {$x2 + 1.6}] $y2
rect metal3 $x2 $y1 [expr {$s_vss + 0.6}] [expr {$y1 + 1.2}]
route metal2 1.2 $s_vss $c0_vss $s_vss [expr {$y1 + 0.6}]
via 2 $s_vss [expr {$y1 + 0.6}] 0.6 0.6
set cdb_top $y2
set cdb_bottom $y1
lassign [bounds xcgu] x1 y1 x2 y2
rect metal3 $x1 [expr {$cdb_bottom - 2.7}] $x2 $y1
rect metal3 $x1 [expr {$cdb_bottom - 2.7}] [expr {$s_d + 0.6}] [expr {$cdb_bottom - 1.5}]
via 2 $s_d [expr {$cdb_bottom - 2.1}] 0 0.6
route metal2 0.5 $s_d $c4_d $s_d [expr {$cdb_bottom - 2.1}]

# Bring the top plates out on metal4 to their spines above the caps
set y_out [expr {$cdb_top + 2.0}]
foreach {name net y} [list xcdb db $y_out xcgu vin [expr {$y_out + 1.5}]] {
    lassign [plate $name 0] px1 py1 px2 py2
    rect metal4 [expr {$px1 + 1.0}] [expr {$py2 - 1.0}] [expr {$px1 + 3.0}] [expr {$y + 0.5}]
    rect metal4 [expr {$px1 + 1.0}] [expr {$y - 0.5}] [expr {[set s_$net] + 0.4}] [expr {$y + 0.5}]
    via 3 [set s_$net] $y 0 0.6
    via 2 [set s_$net] $y 0 0.6
}
route metal2 0.5 $s_db $c3_db $s_db $y_out
route metal2 1.2 $s_vin $c4_vin $s_vin [expr {$y_out + 1.5}]

puts "renlo_gain2: drawing pins"

foreach {net key width} {VIN vin 1.2 VSS vss 1.2 VG vg 1.0 V1 v1 0.5 PB pb 0.5 NB nb 0.5} {
    set x [set s_$key]
    pin $net metal2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] 1.0
}

set top [expr {$y_out + 3.0}]
outline 0 0 $right $top
puts "renlo_gain2: $right x $top um"
