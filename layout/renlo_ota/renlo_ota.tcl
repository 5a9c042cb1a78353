# Renlo OTA layout

load renlo_ota -force

# Device sizes from the schematic, W and L in um
#   name  generator        W    L   nf
set devices {
    m1    nfet_05v0_nvt    20   2   2
    m2    nfet_05v0_nvt    20   2   2
    m3    pfet_g5v0d10v5   8    4   1
    m4    pfet_g5v0d10v5   8    4   1
    mt    nfet_g5v0d10v5   10   4   1
}

# Split the pair and the mirror into fingers
# Each pair and mirror device is drawn as two parallel single-gate fingers of W/2,
# whatever nf the schematic gives, so that the two devices can be interleaved.
# The tail keeps its own nf.
set fingers {}
foreach {name generator w l nf} $devices {
    if {$name eq "mt"} {
        dict set fingers $name [list $generator [expr {$w / $nf}] $l $nf]
    } else {
        dict set fingers $name [list $generator [expr {$w / 2.0}] $l 1]
    }
}

# Mirror row, left to right: instance, size, source and drain nets in turn, gate
set mirror_row {
    xdummy1 m3 {VIN VIN}  VIN
    xm3a    m3 {VIN X}    X
    xm4a    m4 {VIN V1}   X
    xm4b    m4 {V1 VIN}   X
    xm3b    m3 {X VIN}    X
    xdummy2 m3 {VIN VIN}  VIN
}

# Pair row with the tail on its left
set pair_row {
    xmt     mt {VSS TAIL} NB
    xdummy3 m1 {VSS VSS}  VSS
    xm1a    m1 {X TAIL}   FB
    xm2a    m2 {TAIL V1}  REF
    xm2b    m2 {V1 TAIL}  REF
    xm1b    m1 {TAIL X}   FB
    xdummy4 m1 {VSS VSS}  VSS
}

# Generator geometry, in um
# Every source and drain is a 0.29 um contacted diffusion end carrying a 0.23 um
# metal1 strip. The nfet gate contacts lie 0.39 um below the diffusion, and the
# pfet's own n-well reaches 0.31 um below it and 0.18 um beyond its sides.
set diff_end 0.29
set nfet_gate_drop 0.39
set pfet_well_below 0.31
set pfet_well_side 0.18

# Layout dimensions, in um
# The tap rings are 0.48 um wide so that their own HVI is at least 0.84 um wide.
# With narrower rings Magic widens the HVI in this cell differently from the
# flattened layout and reports a CIF disagreement on GDS output.
set margin 2.5
set finger_gap 0.3
set tail_gap 1.0
set ring 0.48
set ring_gap 0.6
set well_over_tap 0.33
set bus 0.4
set bus_gap 0.3
set trunk 0.5
set pin_size 1.0
set pin_gap 3.0
set pin_pitch [expr {$pin_size + $pin_gap}]

# Snap a coordinate to the 5 nm grid
proc ota_snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Lay out a row of fingers with its centre between two named fingers
# Returns {instance size left width nets gate} for each finger, where nets lists
# every source and drain from left to right.
proc ota_row {row fingers diff_end gap_same gap_other left_middle right_middle} {
    set layout {}
    set x 0.0
    set previous ""
    foreach {instance size pattern gate} $row {
        lassign [dict get $fingers $size] generator w l nf
        if {$previous ne ""} {
            set x [expr {$x + ($generator eq $previous ? $gap_same : $gap_other)}]
        }
        set width [expr {$nf * ($l + $diff_end) + $diff_end}]
        set nets {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend nets [lindex $pattern [expr {$k % 2}]]
        }
        lappend layout [list $instance $size $x $width $nets $gate]
        if {$instance eq $left_middle} { set middle_left [expr {$x + $width}] }
        if {$instance eq $right_middle} { set middle_right $x }
        set x [expr {$x + $width}]
        set previous $generator
    }
    set shift [expr {-($middle_left + $middle_right) / 2.0}]
    return [lmap entry $layout {lset entry 2 [expr {[lindex $entry 2] + $shift}]}]
}

# Find the left and right diffusion edges of a row
proc ota_extent {layout} {
    set last [lindex $layout end]
    return [list [lindex $layout 0 2] [expr {[lindex $last 2] + [lindex $last 3]}]]
}

# Find the tallest finger of a row
proc ota_height {layout fingers} {
    set height 0.0
    foreach entry $layout {
        set height [expr {max($height, [lindex [dict get $fingers [lindex $entry 1]] 1])}]
    }
    return $height
}

# Place a row and check each device against the generator geometry
# Fingers of a row line up on their gate side, which is the diffusion's bottom
# edge for align bottom and its top edge for align top. The generator's box
# starts below the diffusion by the given amount and beyond it by side.
proc ota_place {layout fingers centre row_bottom row_top align below side args} {
    foreach entry $layout {
        lassign $entry instance size x width
        lassign [dict get $fingers $size] generator w l nf
        set bottom [expr {$align eq "bottom" ? $row_bottom : $row_top - $w}]
        place $instance $generator [expr {$centre + $x - $side}] [expr {$bottom - $below}] \
            w $w l $l nf $nf guard 0 {*}$args
        lassign [bounds $instance] left - right
        if {abs($right - $left - $width - 2 * $side) > 0.001} {
            set expected [expr {$width + 2 * $side}]
            error "renlo_ota: $instance is [expr {$right - $left}] um wide, not $expected um"
        }
    }
}

# Extend the strips of fingers shorter than their row to its far side
proc ota_extend {layout fingers centre diff_end row_bottom row_top align} {
    foreach entry $layout {
        lassign $entry instance size x width
        lassign [dict get $fingers $size] generator w l nf
        if {$row_top - $row_bottom - $w < 0.001} { continue }
        set low [expr {$align eq "bottom" ? $row_bottom + $w : $row_bottom}]
        set high [expr {$align eq "bottom" ? $row_top : $row_top - $w}]
        for {set k 0} {$k <= $nf} {incr k} {
            set strip [expr {$centre + $x + $diff_end / 2.0 + $k * ($l + $diff_end)}]
            rect metal1 [expr {$strip - 0.115}] $low [expr {$strip + 0.115}] $high
        }
    }
}

# List source and drain strips by net, and gate contacts as {net left right}
proc ota_terminals {layout fingers centre diff_end} {
    set strips {}
    set gates {}
    foreach entry $layout {
        lassign $entry instance size x width nets gate
        lassign [dict get $fingers $size] generator w l nf
        set left [expr {$centre + $x}]
        for {set k 0} {$k <= $nf} {incr k} {
            dict lappend strips [lindex $nets $k] \
                [ota_snap [expr {$left + $diff_end / 2.0 + $k * ($l + $diff_end)}]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set gate_left [expr {$left + $diff_end + $k * ($l + $diff_end)}]
            lappend gates [list $gate [ota_snap [expr {$gate_left + 0.02}]] \
                [ota_snap [expr {$gate_left + $l - 0.02}]]]
        }
    }
    return [list $strips $gates]
}

# Pick the gate contacts of one net, sorted from left to right
proc ota_gates {gates net} {
    set spans {}
    foreach gate $gates {
        lassign $gate name left right
        if {$name eq $net} { lappend spans [list $left $right] }
    }
    return [lsort -real -index 0 $spans]
}

# Group strips of one net that face each other across a finger gap
proc ota_clusters {xs} {
    set clusters {}
    set current {}
    foreach x [lsort -real $xs] {
        if {[llength $current] && $x - [lindex $current end] > 1.0} {
            lappend clusters $current
            set current {}
        }
        lappend current $x
    }
    if {[llength $current]} { lappend clusters $current }
    return $clusters
}

# Paint a via1 with metal1 and metal2 pads centred on (x, y)
proc ota_via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Bridge a cluster of strips and put a via on it
# Returns the via's x.
proc ota_strip_via {cluster low high} {
    set left [expr {[lindex $cluster 0] - 0.115}]
    set right [expr {[lindex $cluster end] + 0.115}]
    rect metal1 $left $low $right $high
    set x [ota_snap [expr {($left + $right) / 2.0}]]
    ota_via $x [expr {($low + $high) / 2.0}]
    return $x
}

# Paint a metal2 trunk from the bottom edge up to y
proc ota_trunk {x y width} {
    rect metal2 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] $y
}

# Paint a metal2 trunk from a via down to a pin, jogging sideways at jog_y
proc ota_drop {x_via y_via x_pin jog_y width} {
    set half [expr {$width / 2.0}]
    rect metal2 [expr {$x_via - $half}] [expr {$jog_y - $half}] [expr {$x_via + $half}] $y_via
    rect metal2 [expr {min($x_via, $x_pin) - $half}] [expr {$jog_y - $half}] \
        [expr {max($x_via, $x_pin) + $half}] [expr {$jog_y + $half}]
    ota_trunk $x_pin $jog_y $width
}

# Paint a tap ring whose outer edge is the given box
# Contacts stop short of the corners, where the ring could not enclose them by
# the required 0.12 um of diffusion and 0.08 um of local interconnect.
proc ota_ring {tap contact left bottom right top width} {
    set inner_left [expr {$left + $width}]
    set inner_bottom [expr {$bottom + $width}]
    set inner_right [expr {$right - $width}]
    set inner_top [expr {$top - $width}]
    foreach {x1 y1 x2 y2} [list \
            $left $bottom $right $inner_bottom \
            $left $inner_top $right $top \
            $left $bottom $inner_left $top \
            $inner_right $bottom $right $top] {
        rect $tap $x1 $y1 $x2 $y2
        rect li [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        rect metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
    }
    foreach {x1 y1 x2 y2} [list \
            [expr {$inner_left + 0.12}] $bottom [expr {$inner_right - 0.12}] $inner_bottom \
            [expr {$inner_left + 0.12}] $inner_top [expr {$inner_right - 0.12}] $top \
            $left [expr {$inner_bottom + 0.12}] $inner_left [expr {$inner_top - 0.12}] \
            $inner_right [expr {$inner_bottom + 0.12}] $right [expr {$inner_top - 0.12}]] {
        rect $contact [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
        rect mcon [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
}

# Lay out both rows about a common centre line
set mirror [ota_row $mirror_row $fingers $diff_end $finger_gap $tail_gap xm4a xm4b]
set pair [ota_row $pair_row $fingers $diff_end $finger_gap $tail_gap xm2a xm2b]
lassign [ota_extent $mirror] mirror_left mirror_right
lassign [ota_extent $pair] pair_left pair_right

# Size the rings and the n-well about the centre line
set well_ring_left [expr {$mirror_left - $ring_gap - $ring}]
set well_ring_right [expr {$mirror_right + $ring_gap + $ring}]
set well_left [expr {$well_ring_left - $well_over_tap}]
set well_right [expr {$well_ring_right + $well_over_tap}]
set pair_ring_left [expr {$pair_left - $ring_gap - $ring}]
set pair_ring_right [expr {$pair_right + $ring_gap + $ring}]

# Set the pin offsets from the centre line, with FB and REF astride it
lassign [ota_terminals $pair $fingers 0.0 $diff_end] - relative_gates
set nb_span [ota_gates $relative_gates NB]
set pin_fb [expr {-$pin_pitch / 2.0}]
set pin_ref [expr {$pin_pitch / 2.0}]
set pin_vss [expr {$pin_ref + $pin_pitch}]
set pin_v1 [expr {$pin_vss + $pin_pitch}]
set nb_middle [expr {([lindex $nb_span 0 0] + [lindex $nb_span end 1]) / 2.0}]
set pin_nb [expr {min($nb_middle, $pin_fb - $pin_pitch)}]
set pin_vin [expr {min($well_ring_left + $ring / 2.0, $pin_nb - $pin_pitch)}]

# Set the centre line so that the cell starts at x = 0 and holds every pin
set centre [ota_snap [expr {max($margin - min($well_left, $pair_ring_left), \
    $pin_size / 2.0 - $pin_vin)}]]
set cell_right [ota_snap [expr {$centre + max($well_right + $margin, $pair_ring_right + $margin, \
    $pin_v1 + $pin_size / 2.0)}]]

# Stack the pair row, the channel and the mirror row from the bottom
# The pair's gate pads sit 0.75 um above the ring to leave room for the REF via.
set pair_ring_bottom $margin
set gate_row [expr {$pair_ring_bottom + $ring + 0.75}]
set pair_bottom [expr {$gate_row + $nfet_gate_drop}]
set pair_top [expr {$pair_bottom + [ota_height $pair $fingers]}]
set pair_ring_top [expr {$pair_top + $ring_gap + $ring}]
set v1_bus [expr {$pair_ring_top + $bus_gap}]
set tail_bus [expr {$v1_bus + $bus + $bus_gap}]
set well_ring_bottom [expr {$tail_bus + $bus + $bus_gap}]
set mirror_bottom [expr {$well_ring_bottom + $ring + $ring_gap}]
set mirror_top [expr {$mirror_bottom + [ota_height $mirror $fingers]}]
set mirror_gate_row [expr {$mirror_top + 0.205}]
set mirror_gate_top [expr {$mirror_gate_row + 0.23}]
set well_ring_top [expr {$mirror_gate_top + $ring_gap + $ring}]
set well_top [expr {$well_ring_top + $well_over_tap}]
set cell_top [ota_snap [expr {$well_top + $margin}]]

# Place the mirror row with its gates on top
ota_place $mirror $fingers $centre $mirror_bottom $mirror_top top \
    $pfet_well_below $pfet_well_side botc 0
ota_extend $mirror $fingers $centre $diff_end $mirror_bottom $mirror_top top

# Place the pair row and the tail with their gates below
ota_place $pair $fingers $centre $pair_bottom $pair_top bottom $nfet_gate_drop 0 topc 0
ota_extend $pair $fingers $centre $diff_end $pair_bottom $pair_top bottom

# Draw the n-well and its VIN ring
rect nwell [expr {$centre + $well_left}] [expr {$well_ring_bottom - $well_over_tap}] \
    [expr {$centre + $well_right}] $well_top
ota_ring mvnsd mvnsc [expr {$centre + $well_ring_left}] $well_ring_bottom \
    [expr {$centre + $well_ring_right}] $well_ring_top $ring

# Draw the VSS ring around the pair and the tail
ota_ring mvpsd mvpsc [expr {$centre + $pair_ring_left}] $pair_ring_bottom \
    [expr {$centre + $pair_ring_right}] $pair_ring_top $ring

# Find every strip and gate contact
lassign [ota_terminals $mirror $fingers $centre $diff_end] mirror_strips mirror_gates
lassign [ota_terminals $pair $fingers $centre $diff_end] pair_strips pair_gates

# Tie mirror sources and dummies to the ring below
foreach x [dict get $mirror_strips VIN] {
    rect metal1 [expr {$x - 0.115}] [expr {$well_ring_bottom + 0.03}] \
        [expr {$x + 0.115}] $mirror_top
}

# Tie pair dummies and the tail source to the ring above
foreach x [dict get $pair_strips VSS] {
    rect metal1 [expr {$x - 0.115}] $pair_top [expr {$x + 0.115}] [expr {$pair_ring_top - 0.03}]
}

# Put vias on the mirror drains at their lower ends
set mirror_pad_top [expr {$mirror_bottom + 0.32}]
set mirror_vias {}
foreach net {X V1} {
    dict set mirror_vias $net [lmap cluster [ota_clusters [dict get $mirror_strips $net]] {
        ota_strip_via $cluster $mirror_bottom $mirror_pad_top
    }]
}

# Put vias on the pair drains and sources at their upper ends
set pair_pad_bottom [expr {$pair_top - 0.32}]
set pair_vias {}
foreach net {X V1 TAIL} {
    dict set pair_vias $net [lmap cluster [ota_clusters [dict get $pair_strips $net]] {
        ota_strip_via $cluster $pair_pad_bottom $pair_top
    }]
}

# Join the mirror gates and tie them to the M3 drains
set mirror_x_gates [ota_gates $mirror_gates X]
rect metal1 [lindex $mirror_x_gates 0 0] $mirror_gate_row \
    [lindex $mirror_x_gates end 1] $mirror_gate_top
foreach x [dict get $mirror_strips X] {
    rect metal1 [expr {$x - 0.115}] $mirror_top [expr {$x + 0.115}] $mirror_gate_top
}

# Tie the mirror dummy gates to the ring above
foreach span [ota_gates $mirror_gates VIN] {
    lassign $span left right
    rect metal1 $left $mirror_gate_row $right [expr {$well_ring_top - 0.03}]
}

# Tie the pair dummy gates to the ring below
foreach span [ota_gates $pair_gates VSS] {
    lassign $span left right
    rect metal1 $left [expr {$pair_ring_bottom + 0.03}] $right [expr {$gate_row + 0.23}]
}

# Set the gate pads and the pin positions
set gate_pad_bottom [expr {$gate_row - 0.09}]
set gate_pad_top [expr {$gate_row + 0.23}]
set gate_via_y [expr {($gate_pad_bottom + $gate_pad_top) / 2.0}]
set pin_jog_y [expr {($pin_size + $pair_ring_bottom) / 2.0}]
set ref_gates [ota_gates $pair_gates REF]
set nb_gates [ota_gates $pair_gates NB]
foreach name {vin nb fb ref vss v1} {
    set x_$name [ota_snap [expr {$centre + [set pin_$name]}]]
}
set x_ref_via [ota_snap [expr {min($x_ref, [lindex $ref_gates end 1] - 0.16)}]]
set x_nb_via [ota_snap [expr {max($x_nb, [lindex $nb_gates 0 0] + 0.16)}]]
set x_vin_via [ota_snap [expr {$centre + $well_ring_left + $ring / 2.0}]]

# Route REF from the inner gates and drop below the FB bus
rect metal1 [lindex $ref_gates 0 0] $gate_pad_bottom [lindex $ref_gates end 1] $gate_pad_top
set ref_via_y [expr {$gate_pad_bottom - 0.35}]
rect metal1 [expr {$x_ref_via - 0.16}] $ref_via_y [expr {$x_ref_via + 0.16}] $gate_pad_top
ota_via $x_ref_via $ref_via_y
ota_drop $x_ref_via $ref_via_y $x_ref $pin_jog_y $trunk

# Route FB from the outer gates on a metal2 bus over the REF gates
set fb_vias {}
foreach span [ota_gates $pair_gates FB] {
    lassign $span left right
    rect metal1 $left $gate_pad_bottom $right $gate_pad_top
    set x [ota_snap [expr {($left + $right) / 2.0}]]
    ota_via $x $gate_via_y
    lappend fb_vias $x
}
rect metal2 [lindex $fb_vias 0] $gate_pad_bottom [lindex $fb_vias end] $gate_pad_top
ota_trunk $x_fb $gate_pad_top $trunk

# Route NB from the tail gates
rect metal1 [lindex $nb_gates 0 0] $gate_pad_bottom [lindex $nb_gates end 1] $gate_pad_top
ota_via $x_nb_via $gate_via_y
ota_drop $x_nb_via $gate_via_y $x_nb $pin_jog_y $trunk

# Collect TAIL on a metal1 bus in the channel
set tail_y [expr {$tail_bus + $bus / 2.0}]
set tail_xs [dict get $pair_vias TAIL]
rect metal1 [expr {[lindex $tail_xs 0] - 0.16}] $tail_bus \
    [expr {[lindex $tail_xs end] + 0.16}] [expr {$tail_bus + $bus}]
foreach x $tail_xs {
    rect metal2 [expr {$x - 0.16}] $pair_pad_bottom [expr {$x + 0.16}] $tail_y
    ota_via $x $tail_y
}

# Join the X drains of both rows, jogging over the n-well ring
set drain_jog_y [expr {$well_ring_bottom + $ring / 2.0}]
foreach x_pair [dict get $pair_vias X] x_mirror [dict get $mirror_vias X] {
    rect metal2 [expr {$x_pair - 0.16}] $pair_pad_bottom \
        [expr {$x_pair + 0.16}] [expr {$drain_jog_y + 0.16}]
    rect metal2 [expr {min($x_pair, $x_mirror) - 0.16}] [expr {$drain_jog_y - 0.16}] \
        [expr {max($x_pair, $x_mirror) + 0.16}] [expr {$drain_jog_y + 0.16}]
    rect metal2 [expr {$x_mirror - 0.16}] [expr {$drain_jog_y - 0.16}] \
        [expr {$x_mirror + 0.16}] $mirror_pad_top
}

# Join the V1 drains across the channel and take V1 out on the right
# V1 is the high-impedance output, so its bus runs beside the VSS ring with the
# TAIL bus between it and the VIN ring, and its trunk is on the far side from VIN.
set v1_y [expr {$v1_bus + $bus / 2.0}]
set x_v1_drain [lindex [dict get $pair_vias V1] 0]
rect metal2 [expr {$x_v1_drain - 0.16}] $pair_pad_bottom [expr {$x_v1_drain + 0.16}] $mirror_pad_top
ota_via $x_v1_drain $v1_y
rect metal1 [expr {$x_v1_drain - 0.16}] $v1_bus [expr {$x_v1 + 0.16}] [expr {$v1_bus + $bus}]
ota_via $x_v1 $v1_y
ota_trunk $x_v1 $v1_y $trunk

# Take VIN down from the left side of the n-well ring
set vin_y [expr {$well_ring_bottom + 1.0}]
ota_via $x_vin_via $vin_y
rect metal2 [expr {$x_vin - $trunk / 2.0}] [expr {$vin_y - 0.16}] \
    [expr {$x_vin_via + 0.16}] [expr {$vin_y + 0.16}]
ota_trunk $x_vin $vin_y $trunk

# Take VSS down from the bottom of the pair ring
set vss_y [expr {$pair_ring_bottom + $ring / 2.0}]
ota_via $x_vss $vss_y
ota_trunk $x_vss $vss_y $trunk

# Check the pin spacing along the bottom edge
set pin_xs [lsort -real [list $x_vin $x_nb $x_fb $x_ref $x_vss $x_v1]]
foreach a [lrange $pin_xs 0 end-1] b [lrange $pin_xs 1 end] {
    if {$b - $a < $pin_pitch - 0.001} {
        error "renlo_ota: pins at $a and $b um are less than $pin_gap um apart"
    }
}
if {[lindex $pin_xs 0] < $pin_size / 2.0 || [lindex $pin_xs end] + $pin_size / 2.0 > $cell_right} {
    error "renlo_ota: a pin lies outside the cell"
}

# Draw the pins in the schematic's port order
foreach {name x} [list VIN $x_vin VSS $x_vss REF $x_ref FB $x_fb V1 $x_v1 NB $x_nb] {
    pin $name metal2 [expr {$x - $pin_size / 2.0}] 0 [expr {$x + $pin_size / 2.0}] $pin_size
}

# Fix the cell outline
# FIXED_BBOX is read in lambda, not in the internal units that box values gives
# by default.
set saved_units [units]
units lambda
box 0 0 ${cell_right}um ${cell_top}um
property FIXED_BBOX [box values]
units $saved_units
select clear
puts "renlo_ota: $cell_right x $cell_top um"
